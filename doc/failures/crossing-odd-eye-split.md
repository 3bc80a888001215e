# Odd amplifier trained one UI away at ss_hot_rc_fast

At the crossing ss_hot_rc_fast (ss, 0.665 V, 105 °C, passives 0.8), the model bench stopped with `align_timeout` (status 0x80) after the block runs, and no long run was made (`runs/crossings.md`, model on schematic block runs, logic in Icarus). The training trace shows why. With passives 0.8 the delay line spans 268 ps, more than two UI, so each amplifier finds two eyes one UI apart in the sweep. The even amplifier's error-free runs were codes 7 to 11 and 36 to 40, and it took code 38, the centre of the run furthest from the line's ends. The odd amplifier's runs were 10 to 16 and 40 to 46, but the sweep counted 3 errors at code 44, which split the second run into 40 to 43 and 45 to 46. Both pieces are shorter than three quarters of the longest run (7 codes), so the search dropped them and the odd amplifier took code 13, the only run left. Its instant then fell about 19 ps after the even one instead of one UI after it, so both amplifiers decided the same bits and no alignment word could be found.

The errors at code 44 come from noise and sampling jitter on a narrow eye, not from the noiseless input. The model on the same block runs gives the odd amplifier 65 mV of noiseless margin at code 44, and an error-rate estimate of 10^-3.3 there, because the slope of a pulse about 26 ps wide turns the clock path's supply jitter into tens of millivolts. At codes 38 and 41 (trim 7 and 5) the same model decides 10⁶ bits without error, with an estimate of 10^-119.6, while codes 38 and 13 leave every odd bit undecided. The link itself works at this crossing, and the search threw its eye away.

Fix: the phase search in `putik_rx` now keeps, for the odd amplifier, the runs at least half as long as its longest run (three quarters for the even one) and takes the one nearest the even code, so a near eye split by a noise error is kept over a clean eye one UI away. The same failure showed in the logic bench's `crosstalk_retrim` case at tt after the model gained the driven coil level (chosen codes 15 and 53, `align_timeout`), and that case passes with the fix (codes 15 and 17, 136.4 mV after one trim and 151.3 mV after two, on the tt block runs of the logic bench made before the duty-cycle loop), so the logic bench guards it. The model bench at ss_hot_rc_fast was run again after the fix, on the clock amplifier with its duty-cycle loop (`runs/crossings.md`).
