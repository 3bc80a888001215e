# Delay line: switch between the chain node and the load

The first load unit put an nmos switch between the chain node and a MOS capacitor, so an
off load left only the switch's drain on the node. With every load off, the operating point
did not converge (gmin and source stepping both failed) because each capacitor gate hung on
an off switch, and the run needed `.options rshunt=1e9`. The step also moved too much over
corners. In single-code runs of an 8-node prototype the step at `ss_hot` was 1.56 times
the step at `ff_cold`, which leaves no room between a 6 ps step at the slowest corner and
185 ps of range at the fastest.

The fix was to turn the unit around. The MOS capacitor's gate sits on the chain node, its
channel goes to a vss switch, and an off load floats behind the capacitor. The operating
point then converges with the default gmin stepping, and the capacitor's inversion charge
grows at the fast corner, so the step ratio fell to about 1.13.
