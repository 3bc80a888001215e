# Eye walk took the earlier of two middle codes

The first margin checks took the middle of the longest run of codes that passed at both margins as the first search does, rounded down. Trained on the model with each corner's block runs and the training's own seed, every margin from 3 to 10 codes left the even amplifier at ss_hot on code 44, where the estimate reads 10^-14.20, while code 45 reads 10^-19.0 (model, `runs/model.md`, section on the search centred on the eye). With a margin of 7 codes and another seed of the training's noise, the same corner landed on code 43 at 10^-10.79. The passing runs at ss_hot were 41 to 48 and 40 to 47, whose middles lie between two codes, and at the slow corners the error rate falls more gently on the early side of the eye, so the middle of the eye at a low error rate lies later than the middle of the passing codes.

Fix: the eye walk takes the later of the two middle codes. At a margin of 7 codes the worst corner then reads 10^-15.16 (ff_cold) with the training's own seed, against 10^-14.20 before, and no corner reads above 10^-14.20 on the three seeds tried. The first search still rounds down, as the logic bench's rule for it does.
