# The clock monitor flagged the transmitter's own clock hold at power-up

The transmitter now holds its forwarded clock off for its reset and 16 word clocks after it, so that the receiver's monitor sees every restart of the schedule. The monitor's window began to fill at the receiver's reset, whether or not the clock ran, so at every power-up it read a window with no periods and set `clock_lost` although no clock had yet been lost. This was found while the clock hold was built; no run of it is recorded.

Fix: the monitor's window starts filling at the first `ck2_rx` period counted after reset (`putik_rx_monitor.sv`). After that, every stop is flagged as before. Power-up then ends with status 0x01 (run U1 in `runs/logic.md`, model with logic), and a clock that never starts leaves `trim_timeout` as the flag of the weak-coupling case, without `clock_lost`.
