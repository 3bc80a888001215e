# Offset bench reads the trim on a first decision

`sa_offset` takes each threshold from the first decision after a DC operating point. At that decision the amplifier's tail has charged fully through the input and trim pairs, which the 110 ps precharge of a running clock does not allow. At code 63 the tail sits at 0.428 V before the first edge at ss_cold and ss_hot, but at 0.334 V (ss_cold) and 0.395 V (ss_hot) before the second and third. On the third decision of a 250 ps clock with the input held, the DAC's step and range with run 11's design are 3 to 5 % higher at ss_cold and ff_cold and under 1 % higher at the hot corners (schematic). The weakest range over the strongest step falls from 29.1 to 28.1, and the binding corners move from ss_cold and ff_hot to ss_hot and ff_cold.

A resistor in series with the DAC outputs widens the gap to 6 to 10 % at every corner, so a DAC that meets review R10 on the bench can miss it while the link trains. No fix is made in `trim_dac6`. If you judge the DAC by a bench, take its thresholds on a later decision of a running clock, as the SAR steps during training are. The model's trim table is taken on first decisions too. The history runs found no memory from the previous decision (0.02 mV or less).
