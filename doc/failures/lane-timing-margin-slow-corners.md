# Timing margin at the slow corners

Once the model moved each decision's instant by its jitter, the stretch estimate read 10^-7.0 at ss_cold and 10^-7.5 at ss_hot, against 10^-12 (run J1, model). The worst-pattern eye was about 40 ps wide at both corners and already centred on the trained instants within 1 ps, while the receive clock path moved 0.75 ps per mV of supply, which with 5 mV rms of supply noise and 1.5 ps rms of random jitter gives 4.0 ps rms. About 72 % of that sensitivity sat in the delay line, 45 % in its fixed chain alone, and the rest in the clock amplifier and the receive buffers.

Fix: the delay line's chain and the receive buffers' clock stages moved to slvt, with the line's load units grown from 13 to 16 fins to keep the step, which brought the path to 0.46 ps/mV at the slow corners (`runs/rxclk.md`). The estimate then read 10^-10.3 at ss_cold, limited by the odd amplifier, whose instant could be centred only to within a delay step of 3.7 ps. The bridge's gate drivers then went from nfin=4/6 to nfin=1/2, which slows the coil current's edges and widens the received pulse at half height from 27 to 34 ps at ss_cold at the cost of about 30 mV of peak (`runs/tx.md`). In the trial's own model runs the estimate then met 10^-12 at every corner. In run 18 it meets 10^-12 at four corners and reads 10^-11.5 at ss_cold, where the phase search left the odd instant 6 ps before the middle of its eye, which stays in the pending list (`runs/model.md`, section on jitter as a shift of the instant).
