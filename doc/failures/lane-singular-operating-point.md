# Singular operating point of the whole lane

The delay line switches its load capacitors to ground through slvt switches. With a code bit at 0
the load net floats, and the whole lane's operating point failed (run 3 of `runs/lane.md`, and
the cold corners of run 6, schematic) through gmin and source stepping
with a singular matrix at those nets. Each block had converged on its own because its smaller
matrix tolerated the floating nets.

Fix: the lane's decks set `.options rshunt`, which ties every net to ground through a large
resistor. At 1 TOhm the operating point converged at tt, ss_hot and ff_hot but still failed at
ss_cold and ff_cold, and at 1 GOhm it still failed at ss_cold. At 100 MOhm (7 nA at the supply,
a droop under 1 mV on a 1 fF dynamic node within one UI) it converges at all five corners in
about 20 to 30 CPU seconds. A keeper on each load net was expected to remove the need, but the
leakers since placed on every load net did not: the receive slice alone still fails its operating
point without rshunt at tt, ss_cold and ff_cold (`rx-slice-operating-point.md`), so rshunt stays
in the lane's decks.
