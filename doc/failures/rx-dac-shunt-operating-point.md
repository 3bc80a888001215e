# Stacked shunt between the trim nodes lost the operating point

A series stack of nfin=1 pmos_sram devices with the gate at vss was placed between `trim_low` and `trim_high` to take more of the trim step at the fast corners. Against the DAC's resistors its conductance rises by about half from the slow to the fast corners and stays within 9 % from cold to hot. To shunt about 15 % of the ladders' 38 µS it needs about 18 devices in series.

With 18 devices the offset deck failed at ss_cold and ff_cold, and with 10 or 6 devices (or 8 pmos_rvt) at ss_cold, the one corner they were run at. Source stepping failed and the transient's operating point ended in NaN on every node, most likely because the stack's inner nodes are held only by channels that are off while the supply is stepped up from zero (`.options noopiter gminsteps=0`). One device alone converged, but it is about 18 times too strong. The stack was dropped, and no offset figure was taken with it at the cold corners.
