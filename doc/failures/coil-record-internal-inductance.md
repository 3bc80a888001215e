# Receive inductance reported without its internal part

The solver builds each turn's self term with the bar formula, which already holds the internal inductance of the section. The skin ladder in series with the turn adds that internal inductance again below its corners, so the solver takes it off the turn's own term. The netlist therefore carries it in the ladder, but `coil.optimise` summed only the coupled turn inductors into l_rx_nh and l_tx_nh. The 1 um receive track has the largest internal part, and chosen.json reported 2.573 nH against 2.702 nH at the terminals of the channel netlist in an ngspice AC run at 1 MHz, 4.8 % low. k_data was computed from the same low values and read 0.352 instead of 0.341.

The solver now keeps each turn's internal part, and the record gives the inductance with it, the internal part on its own, the mutual inductance of the data pair, and k from the whole inductances. The optimiser's receive stage ranks coils on the same inductance and picks the same coil. `test_reported_inductance_matches_the_netlist` and `test_built_inductance_matches_the_built_netlist` compare the record with the netlist in ngspice within 1 %. The runs are under "Drawn turns and internal inductance in chosen.json" in `runs/coil.md`.
