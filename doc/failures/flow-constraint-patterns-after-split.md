# Constraint patterns lost in the split

After `putik_rx` was split into blocks, synthesis flattened them and each register's name began with its instance's (`gearbox.word_hold…`, `ring_counter.ring_high…`). The receive constraints found the word register and the ring counter's upper bits with `get_cells {word_hold*}` and `get_cells {ring_high*}`, which matched nothing after the split. Both multicycle exceptions would then have applied to no register, so the word register into the checkers would have been timed in one `ck2_rx` period in place of two, and the ring's upper bits at the ring's rate. Whether OpenSTA stops or only warns on the empty collection was not tried. It was found by reading the flattened names before the first flow run of the split gave a figure, and that run was stopped (`runs/flow.md`, section on the receive block in blocks).

Fix: `flow/putik_rx.sdc` matches `*word_hold*` and `*ring_high*`, and stops with an error when either collection is empty. Run F10 and run 23 met every flow row with these patterns, setup slack 14.0 ps at the slow library.
