# Ring counter short of setup in the grown receive block

The receive logic for a lost forwarded clock added about 130 registers and 1,900 cells to `putik_rx` (6,547 cells against 4,654). The first flow run of the grown block (run F6 in `runs/flow.md`, the stock flow's extraction of the routed block, slow library) missed setup by 7.75 ps, from `ring_low[0]` to `ring_low[2]`: the replica ring counter's three low bits, a binary incrementer timed at the 250 ps of `ring_ck`. That path had met by 6.9 ps in the smaller block, where it was already the tightest, so it hung on placement alone.

A first fix ran the three low bits as a Johnson count of four flops, which needs only an inverter between them, with the carry taken from two of its flops. In run F7 that path met, but after global routing the carry into the nine upper bits missed by 3.6 ps (`ring_high[3]`, worst of 6 endpoints), because one carry flop drove the enables of all nine.

Fix: the upper bits are split into three middle bits on one carry and six top bits on a second carry, registered on the same edge when the middle bits read 7, so each carry drives at most six flops and both step out of state 7 together. Whether the middle bits read 7 is held in its own flop, which steps with them, because the first split took it from the middle bits straight into the second carry and missed by 0.3 ps after clock-tree synthesis. The count equals the binary count at every ring edge (checked over 5,000 edges by an emulation of the registers). With it the block met every flow row (run F8).
