# Eddy loop made the inductance matrix indefinite

The first eddy model was one wide square ring (73 um wide, 30 um thick) in the mid-plane of the thinned silicon, coupled to the coils through centre-line filaments. For coils with wide tracks, the ring's filament sat about 20 um from the coil's filament while the ring's own geometric mean distance was 23 um, so the computed mutual inductance exceeded what the ring's self-inductance allows. The Cholesky check in `coil/solver.py` rejected the turn inductance matrix and the fill-factor search stopped at 0.45.

The silicon under each coil site is now cut into four concentric rings, each its own shorted loop, and every pair that is not a neighbour in one plane gets the sections' own distance, 0.2235 (w + t), added in quadrature. The matrix is checked for positive definiteness on every build.
