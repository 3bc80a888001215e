# Model misses the data coil's level while the driver is on

The lane at ss_hot with `wire_sa` and `wire_dly` at 2 (the trial in `runs/wire2.md`, schematic, on the design of run 11) missed the model's agreement. With the instants inside the receive clock's start-up gap left out (`doc/failures/wire2-gap-instants.md`), the even amplifier's transistor margin is 70.7 mV against 99.1 mV in the model, a model error of 40.2 % against the specification's limit of 20 %. At the even instants the lane's aperture-weighted input sits about 20 mV below the model's for ones and zeros alike (21.3 mV for ones and 18.8 mV for zeros over 66 bits), and at the odd instants about 11 mV above it. The amplifiers' clock edges agree with the model's within 1 ps.

Two short runs of the trial's lane deck at ss_hot, 9 ns long with the data driver off (`en` low), placed the shift. With the amplifiers clocked and with their clocks gated, the input at the instants was the same, 12.5 mV at the even instants and −11.3 mV at the odd ones, against 13.3 and −11.1 mV of clock crosstalk in the model. The amplifiers' kickback and the crosstalk with the driver off are therefore not the cause.

The model's own link run shows the cause. In its stretch of zeros with the driver on, before the first lone bit, the data coil reads −129.7 mV at the even amplifier's phase and −122.1 mV at the odd one's. The model reads that stream as the sum of its lone-bit pulses, a zero being the negative of a one, plus the crosstalk measured with the driver off, which gives −108.2 and −134.6 mV. The missing −21.5 and +12.5 mV match the shifts in the lane. The runs do not separate a zero pulse that is not the mirror of a one from crosstalk that changes while the driver is on.

The term is not new. The block runs at ss_hot with normal loads, made again on the same design and read at the phases of run 11's codes, miss +11.0 mV at the even amplifier and −19.7 mV at the odd one, and run 11 read its worst model error at ss_hot (18.0 %). The doubled loads lengthen the delay line at code 0, so each amplifier takes the eye one UI later and the two amplifiers swap phases. The even amplifier now samples where the level is 21.5 mV low.

Fix: the model now carries the level of the driven coil at each phase. The link run's stretch of zeros with the driver on, folded over three periods after the driver has settled, less the zeros' lone-bit pulses and the crosstalk with the driver off, is stored as the parameters' `driven` table beside `crosstalk`. The measurement fails when the folds do not repeat within 2 mV rms or when the stretch holds fewer than two periods. A zero that is not the mirror of a one adds half the difference of the two to every bit whatever its value, so in a linear channel it shows as this level too, and the one table carries both causes.

The model adds the level at each amplifier's instant wherever the data driver is on, in the long runs, the error rate estimate and the bit-by-bit stepping of the logic bench. It is left out while the driver is off, because the logic trims both amplifiers in the quiet windows with the driver off, so on silicon the trim does not remove the level either. The lane's transistor margins include it and are the figures to report.

Read again from the datasheet block runs on run 11's codes and compared bits, the level is +10.8 mV at the even instant and −18.6 mV at the odd one at ss_hot, and the model error there falls from 18.0 to 4.4 %. At the doubled loads it falls from 40.2 to 15.2 %. The worst error over the five corners falls from 18.7 to 15.5 % (ff_hot), but it rises at tt (5.2 to 7.3 %) and ff_cold (0.7 to 10.2 %). At tt with doubled loads the remaining error comes mostly from the even amplifier's ones, which read 14 to 16 mV above the model while its zeros read 3 to 7 mV below it, and its cause is not found. Note that the level's slope at the instant also enters the error rate estimate through the jitter. On run 11's codes the estimate then misses the specification's limit of −12 at tt (−10.05) and ss_cold (−11.53). The runs are recorded in "Link model runs", section "Driven level of the data coil".
