# clock_path operating point at ss_cold after the slower bridge drivers

Once the bridges' gate drivers were cut to nfin=1 and 2 for a wider data pulse, the `clock_path` bench's path run no longer found its operating point at ss_cold (seeds 1 and 2, schematic). ngspice reported singular matrices at the clock bridge's internal node `off1`, gmin stepping and then source stepping failed, and the transient stopped with "Timestep too small" at its first time point. The bench as it stood before the threshold changes failed the same way on the same cells, so the threshold changes did not cause it. The sweep over 24 seeds had run on the earlier drivers.

Fix: the path run takes the shunts of the model's link run (`rshunt=1e8`) and goes straight to source stepping (`noopiter gminsteps=0`), as that run does. Source stepping then completes at ss_cold, and seed 1's 7.8 ns path run took 75 CPU s. The shunts are 100 Mohm on every node, far above any impedance in the path.
