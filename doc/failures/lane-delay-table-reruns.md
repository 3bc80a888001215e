# Delay table from repeated transients

In run 1 of `runs/lane.md` (schematic, tt) the lane measured its delay table first with one transient per code in a `.control` loop, with
`alter` on the code sources between runs. Several codes failed at the initial time point, because
each new transient recomputed the operating point of the delay line and the receive clock
buffers, whose divider and floating load nets do not always converge.

Fix: the table is taken from one transient in which the code steps every three clock periods,
so the operating point is solved once. Delays longer than a clock period are paired with the
output edge that follows by about the previous code's delay.
