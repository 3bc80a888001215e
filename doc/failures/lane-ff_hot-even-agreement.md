# Even amplifier short of the model at ff_hot

In run 12 the lane at ff_hot read an even sampling margin of 125.5 mV against the model's 158.1 mV over the same bits (26.0 %, limit 20 %), schematic and model. Read again from run 12's waveforms, the lane's aperture-weighted even input averages 156.6 mV on ones and −144.4 mV on zeros, against the model's 172.3 and −178.1 mV. Both are smaller, so the even sampling instant or the even line's delay at code 36 differs between lane and model, rather than an offset. The odd amplifier agrees within 2.5 %, and ff_hot at doubled wire loads (codes 29 / 28) within 2.2 %.

Fix: not found yet. The next step is to compare the lane's `ck_e` edges with the model's clock edge at code 36. The row stays in `signoff/pending`.
