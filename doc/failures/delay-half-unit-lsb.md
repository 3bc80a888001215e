# Delay line: half-size LSB loads

To keep blocks a and b identical, code0 was first made of two half-size units (7 fins of
capacitor and one of switch), one per block. A unit that is off still loads its chain node
through the capacitor in series with the wire load of its floating net, and that wire load
does not shrink with the unit. Single-code runs at `ss_hot` (schematic prototype) gave a
half unit 0.31 of a full unit's delay instead of 0.5, so code0 was about 40 % light and the
steps at the carries grew.

The fix is one full unit for code0 in block a only. Every other bit keeps whole units split
evenly between the blocks, and a net that joins k units carries k wire loads, so every bit
is an exact multiple of the same unit.
