# Model's delay table from six binary weights

The model built each delay line's table from its delays at codes 0, 1, 3, 7, 15, 31 and 63, each bit's weight being the step that switches its load on with the lower loads already on. The most significant bit's weight was therefore taken with the five lower loads on (code 31 to 63), and it weighs less with them off: the delay bench's 64 codes at ff_hot in run 12 put code 32 about 6 ps below the weighted sum (rising edge 106.2 against 112.3 ps above code 0), and code 36 4.6 ps below it (schematic).

The error moved the model's even sampling instant at code 36 about 5 ps later than the lane's. Shifting the lane's instants read from run 12's ff_hot waveforms puts the lane's best even margin 5 ps after its own instant (165.8 mV), where the model puts its best margin about 1 ps after its instant; so the training on the model chose code 36 on the rising side of the lane's even eye, and the lane read 125.5 mV against the model's 158.1 mV (26.0 %). With the delay bench's 64-code tables in place of the weighted sum, the same bits give 7.9 % at ff_hot and 8.1 % or less at the other four corners (model on run 12's block runs, schematic lane waveforms; scripts outside the project, figures in `runs/model.md`).

Fix: the block run measures the lower half's binary weights on the even line (0, 1, 3, 7, 15, 31) and the upper half's ends on the odd line (0, 32, 63), and the table takes the lower half's shape scaled to the upper half's span (`halves_delays` in `model/blocks.py`); codes 33, 35 and 39 check it. The sweep grows from five to six dwells, about 15 CPU s a block run. Against the delay bench's codes at run 12's corners this shape is within 2.6 ps in the upper half and 4.6 ps anywhere (code 24, at ff_hot), against 6.4 ps for the weighted sum. The lane's agreement on the new table is in `runs/model.md`.
