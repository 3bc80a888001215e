# A quiet channel in data mode reads noise, not quiet words

The plan found a transmitter reset alone from a whole quiet word in data mode. Scrambled user data almost never holds one, so the receiver would drop `rx_valid` at the first quiet word of the restarted schedule. The check on the model did not bear this out (run Q1 in `runs/logic.md`, model with logic, run 22's tt parameters). After training and 200 words of data, the data driver was turned off through register 2 with the clock left on, and the receiver's raw words were read for 400 word clocks. At the trained codes each amplifier compares its own noise (2.52 mV rms) with a residual offset within one DAC step, so the quiet channel read 21 % ones, and only 8 of the 400 words were all zeros and none all ones. Five more were zeros then ones, and the other 387 held a one below a zero, as scrambled data does. The quiet words looked like scrambled data, and no whole quiet word could be told from a user word by its bits, so a rule on quiet words would have passed most of the restarted schedule as valid data.

Fix: the transmitter holds its forwarded clock off (`clock_en` low) while its reset stands and for 16 word clocks after the release. The receiver's monitor flags that stop within about 10 ns, and its hold drops `rx_valid` before the first quiet word arrives. In data mode with the framing lost, the receiver then looks for the alignment words of the restarted schedule as well as for a wake, takes them with the held codes, and sets `tx_restart`. Asleep, it sees the schedule in the sniff as two words in a row that are neither all zeros, all ones nor zeros then ones, which a quiet channel at the wake offset never reads.
