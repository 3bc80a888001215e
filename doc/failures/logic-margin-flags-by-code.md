# Margin checks kept by delay code grew the control

The first margin checks wrote each result into the sweep's failing-code flags at the line's own delay code, read the flag back to combine the two margins, and set all 128 flags before the checks so that codes outside the runs read as failing. Yosys's generic synthesis of `putik_rx_control` grew from 2,274 to 3,680 cells, and of `putik_rx` from 5,388 to 7,244. The preset alone cost about 650 cells, because every flag's enable and data took one more term, and the write at the delay code added a second address to all 128 flags.

Fix: the results are kept by step, at the index that the sweep already uses, since both lines step together from one code before their runs. A line that has passed its last code records failures until the other ends, the second margin writes only failures, the walk treats steps past the last as failing, and one adder per line makes every move of the held trim. The control synthesises to 2,785 cells and `putik_rx` to 6,210 on commit 4c1d5fb (5,917 on the same logic written as in commit 746117e, so Yosys's count of the whole block moves by about 300 cells with the form of a few lines). The trained codes were the same as the first version's in all 15 trainings tried (five corners, three seeds, model with logic).
