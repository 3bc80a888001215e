# Drawn turns missing from the coil record

chosen.json held each coil's mean width and spacing and its graduation coefficients, but not the widths and spaces that the 0.5 um grid draws. Each offset of a graduated coil is rounded to the grid, so the drawn turns differ from the formula by up to a quarter of a micron, and a reader had to repeat the rounding to know them. On the chosen transmit coil (chi_s +0.1) the spaces come out as 1, 1.5, 1.5 and 2 um, ends 1 um apart where the formula gives 0.5 um.

Each coil entry now has a `drawn` group with every turn's width and every space, outer turn first, and the outer and inner sizes. `read_chosen` rejects an entry whose drawn sizes do not follow from its mean sizes and graduation. `test_drawn_turns_follow_the_graduation` and `test_built_record_draws_on_the_grid` check that the drawn sizes lie on the grid and match the graduation formula after rounding half away from zero. The runs are under "Drawn turns and internal inductance in chosen.json" in `runs/coil.md`.
