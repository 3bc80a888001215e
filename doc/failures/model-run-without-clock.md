# Long model run decided bits with the clock stopped

`LinkModel.run`, the long run of 10^6 bits, computed decisions whether or not the model's clock amplifier ran, while the bit-by-bit path that the training uses gave no word without a clock. A coupling search that skipped training would then have counted a link with no receive clock as error-free. The coupling bench guarded against it itself, and no bench of record was affected.

Fix: the long run returns no decision (-1 for every bit) while `clock_runs` is false, so every bit counts as an error, with a test of a stopped and a running clock in `tests/test_model_link.py`.
