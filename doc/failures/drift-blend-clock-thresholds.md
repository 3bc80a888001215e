# Drift case refused the blended clock parameters

Run 21 (`.ci/run` on commit e0b6576) failed in the drift bench. Its drift case moves the model from one corner's parameters to the other's in 40 steps, each a linear blend of the two. Once the block runs gave the clock amplifier's two thresholds, `params["clock"]` held the lobe as the smaller of the two peaks and each threshold as its share times the lobe, and the blend mixed every number apart. Where the smaller peak is positive at one corner and negative at the other, the blended lobe is no longer the smaller blended peak, so the model's parameter check refused the first step (`clock.lobe must be the smaller of the two peaks`) and the case wrote no result.

Fix: the blend takes the lobe again as the smaller blended peak and each threshold as its blended share times that lobe (`blended` in `model/link.py`), with a test of both orders of the smaller peak in `tests/test_drift.py`. The tracker case on run 21's block runs then read 0 errors in 10^6 bits and 0 of 44,459 words wrong, and run 22 passed the drift rows.
