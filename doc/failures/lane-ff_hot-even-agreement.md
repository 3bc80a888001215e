# Even amplifier short of the model at ff_hot

In run 12 the lane at ff_hot read an even sampling margin of 125.5 mV against the model's 158.1 mV over the same bits (26.0 %, limit 20 %), schematic and model. Read again from run 12's waveforms, the lane's aperture-weighted even input averages 156.6 mV on ones and −144.4 mV on zeros, against the model's 172.3 and −178.1 mV. Both are smaller, so the even sampling instant or the even line's delay at code 36 differs between lane and model, rather than an offset. The odd amplifier agrees within 2.5 %, and ff_hot at doubled wire loads (codes 29 / 28) within 2.2 %.

Cause: the model's delay table put code 36 about 5 ps late, so the training on the model chose a code on the rising side of the lane's even eye (doc/failures/model-delay-table-superposition.md). Fix: the table now scales the lower half's shape into the upper half. On the new table the training takes codes 38 / 37 at ff_hot, and the lane reads 162.6 / 164.6 mV against the model's 159.5 / 159.8 mV (2.9 %, `runs/model.md`, section on the halves delay table).
