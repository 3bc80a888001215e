# Ring clock timed slower than the ring

`flow/putik_rx.sdc` timed `ring_ck` at 250 ps because the replica ring's shortest period was 274 ps at code 0 at ff_cold. That figure was taken before the ring cell's line copy and buffer path moved to slvt devices with the delay line's chain, and it was not taken again. The ring block run on the present schematics gives 246.0 ps at ff_cold at the block runs' 2 ps step limit and 238.5 ps at 0.5 ps (runs Y1 and Y3 in `runs/flow.md`, schematic), so the flow timed the ring counter at a period longer than the ring's own. No bench compared the two.

Fix: the ring bench reads the ring's period at code 0 at every corner at a 0.5 ps step, against the period in the constraints, and row `ring_period_margin` holds the difference at 0 or more. `ring_ck` is timed at 225 ps. At that period the counter's top carry, which drove six enables through a buffer, missed setup at the slow library by 5.2 ps (run F13), so each group of three upper bits now has its own carry, and the flag that both lower groups read 7 is registered ahead of the carry that needs it (runs F15 to F17).
