# Clock crosstalk read before the clock had settled

The model's link run first read the clock's crosstalk on the data coil over the third and fourth
periods before the frame (0.26 to 0.76 ns), with the data bridge off. At ss_hot the block run
stopped because the two periods differed (model bench at ss_hot, schematic). The crosstalk peak
still grew from 9.7 mV to 14.7 mV and 17.3 mV over three periods, because the clock path takes
longer to settle at the slow corners.

Fix: the crosstalk is read over the two periods just before the frame, the data bridge is
enabled at the frame, and the clock's arrival is taken from the same settled periods. The lone
bits keep their places, whose baselines start 1.2 ns after the bridge is enabled.
