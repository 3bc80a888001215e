# Receive clock lost at the slow corners

With the clock bridge at two of its four segments, the lane's receive clock (runs/lane.md, schematic, between runs 5 and 6) ran at tt, ff_cold
and ff_hot but stopped after one edge at ss_cold and ss_hot: both the even and the odd
amplifier's clocks had no edge after 3 ns. At two segments the positive clock lobe is about 206
mV at ss_cold and 191 mV at ss_hot (`runs/tx.md`), while the clock amplifier with its mismatch
sample (seed 103) has its upper threshold at 156 mV and 172 mV there (`runs/rxclk.md`), so the
lobe cleared the threshold by only 20 to 50 mV in those separate runs. In the lane the amplifier
missed a toggle and stayed on one side. The exact mechanism in the lane was not traced further.

Fix: the lane runs the clock bridge at full strength, which gives lobes of about 240 to 280 mV
at the slow corners. The clock bridge's energy rises from about 0.13 to 0.22 pJ/bit at tt,
within the budget of 0.35 pJ/bit. A clock amplifier with a lower upper threshold would let the
bridge return to two segments.
