# Ring counter slower than the ring

The replica ring's 12-bit counter was one incrementer, which synthesis maps to a ripple of half adders. On the slow library it took 605 ps from clock to the top bit, where the ring's shortest period is 274 ps (code 0 at ff_cold, schematic, ring cell block run in `runs/flow.md`), so the first placement missed setup by 387 ps with `ring_ck` timed at 250 ps (flow run F1b in `runs/flow.md`, slow library).

Fix: the three low bits count at the ring's rate, a registered carry marks the edge on which they wrap, and the upper nine bits step on that carry (`ring_low`, `ring_carry` and `ring_high` in `rtl/putik_rx.sv`). The upper bits then change on one ring edge in eight, which `flow/putik_rx.sdc` gives them as a multicycle path. The count is the same binary count as before at every edge.
