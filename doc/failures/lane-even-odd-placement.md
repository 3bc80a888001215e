# Sampling placed for one amplifier only

Run 4 of `runs/lane.md` (schematic, tt) placed the sampling instant with the delay code that put the nearest
instant on the isolated pulse's peak. At tt the odd amplifier then sampled at the peak and the
even one 15 ps after it, on the falling slope, because the rising edges of `ck_e` and `ck_o` are
110 ps apart, not 125 ps. The run was error-free, but the even margin was 43 mV against 148 mV
for the odd one.

Fix: the placement scores every code by the smaller of the two amplifiers' reads of the pulse
response, so a duty-cycle error of the receive clock is split between them. The duty-cycle error
itself comes from the clock path and stays a design item of `clk_hyst_amp` and `rx_clkbuf`.
