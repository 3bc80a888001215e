# Delay line: memory of a load that was just switched off

When a load unit's switch opens, its floating net starts at vss and then drifts over several
nanoseconds while the clock pumps it through the capacitor. A load that was switched off a
few hundred picoseconds earlier weighs a little more than one that has been off for a long
time. The delay bench steps the code every three clock periods, so at a carry (31 to 32,
for example) it measures the new code while 31 units are still fresh, and it overstates that
step. For the 14-fin prototype at `ss_hot`, code 31 to 32 read 6.5 ps (rising) and 7.5 ps
(falling) in the bench but 4.3 ps and 5.2 ps when each code was held for 16 ns.

A slvt switch with 3 fins per unit leaks more and lets the floating net settle faster, which
took about 1 ps off the carry steps in the bench. A variant that switched every load on for
50 ps at the start of each code, so that all off loads started alike, did not work: the
edges in flight during that pulse were slowed so much that the next edges were still
disturbed, and the rising steps alternated between about 6.5 ps and 0.5 ps on even and odd
codes.

The bench keeps the plain binary count and its figures lean high at the carries. The
comparison with held codes is recorded with the bench runs.
