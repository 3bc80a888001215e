# Singular operating point of the whole lane

The delay line switches its load capacitors to ground through slvt switches. With a code bit at 0
the load net floats, and the whole lane's operating point failed through gmin and source stepping
with a singular matrix at those nets. Each block had converged on its own because its smaller
matrix tolerated the floating nets.

Fix: the lane's decks set `.options rshunt=1e12`, which ties every net to ground through
1 TOhm (1 pA at the supply). The operating point then converges with dynamic gmin stepping in
about 30 CPU seconds. A keeper on each load net would remove the need, and is left for the
delay line's next revision.
