# Model reads the receive clock before the duty-cycle loop settles

The first lane at ss_hot with the duty-cycle loop in `clk_hyst_amp` (mismatch seed 131, schematic) compared 159 bits without error, and the receive clock ran from 1.13 ns instead of 5.3 ns. Its sampling margins, however, were 37.1 mV (even) and 61.1 mV (odd) against 99.4 and 99.4 mV in the model, `margin_error_pct` read 168, and `pulse_min_mv` 43.9 against 86.4 mV in run 11 of the lane.

The model's link run read the clock's arrival from 0.76 to 1.76 ns, while the loop was still moving the amplifier's edges. In the lane's waveforms the rising edges of `ck_e` sat about 15 ps into their period until 2.8 ns and settled near 7.5 ps after about 5 ns, and those of `ck_o` moved from about 148 ps to 153 ps. The model therefore trained delay codes for a clock that the lane no longer had, and each amplifier sampled off its pulse peak.

The link run now goes on to 6.75 ns and reads the arrival over four periods from 5.5 ns, after the supply steps. The supply steps themselves stay at 2.0 to 3.5 ns, where the loop's drift of about 2 ps in 0.75 ns adds roughly 0.03 ps/mV to the measured supply sensitivity. Note that every block run that reads the clock amplifier's timing must wait for the loop to settle from its start at the rails.
