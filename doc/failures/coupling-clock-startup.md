# Coupling margin at ss_hot held by the clock's start-up

The coupling bench (`make coupling`, `runs/coupling.md`, model on block runs of the schematics)
found that the link stops below 0.99 of the design coupling at ss_hot, 0.80 at ss_cold, 0.65 at
tt, 0.58 at ff_hot and 0.49 at ff_cold. At every corner the clock amplifier's start-up threshold
sets the limit. With its thresholds taken away, the data alone holds down to 0.20 to 0.40. At
ss_hot the start-up threshold lies at 0.984 of the 222 mV lobe, so a loss of 2 % of the coupling
stops the model's clock.

The start-up threshold comes from a block run that ramps the lobe up from zero over several
periods. The model's link block run on a channel scaled by 0.90 at ss_hot (schematic) starts the
same amplifier about 0.8 ns late and then runs on every lobe, and at 0.70 it stops after three
edges. The link run drives full lobes from the clock bridge's first edge, as the lane does.

The transistor lanes at ss_hot (schematic, `runs/coupling.md`) carry every bit at 1.04, 0.90 and
0.80 of the coupling, the last two on codes trained at full coupling, and fail at 0.75, where the
clock amplifier misses cycles to the end of the run. The lane's own limit therefore lies between
0.75 and 0.80, near the model's settled share of 0.828 and well below its start-up share.

Fix: the start-up block run now checks the lobes from 6 ns after the ramp, once the loop has settled at the share, instead of the first four periods. At ss_hot the start-up share fell from 0.984 to 0.766, below the settled share of 0.828, and `make coupling` on the changed block runs gives 0.83 at ss_hot, set by the settled threshold at every corner (`runs/coupling.md`).
