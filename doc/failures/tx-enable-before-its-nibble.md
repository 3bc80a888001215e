# Data bridge enabled five bits before its nibble

`putik_tx` launches `data_en` on the same `ck2_tx` edge as the first nibble of its word, and the data bridge took it as a static segment enable. The serialiser takes a nibble on the next `ck2` edge and drives its first bit about 720 ps after the launching edge, while `en` reached the bridge about 50 ps after it. The bridge therefore switched five bits early. At tt the last five bits of the idle sequence were not driven and the last five bits of the quiet word before a wake were (run N1 in `runs/tx.md`, schematic). The receiver matches the whole 64-bit idle sequence, so it never entered idle, and on the model with that lead the eight `idle_phase` cases of the logic bench failed (run N2, model with logic). No bench switched the enable on transistors, and the model applied `data_en` to the nibble that it came with.

Fix: `ser_4to1` takes `en` with its nibble in a flop on `ck2`, cleared by `rst`, and passes it through a latch on each `ck4` phase into a copy of the final 2:1 mux. Its output `dout_en` changes with `dout` at the nibble boundary, so the bridge switches between the last bit of one word and the first bit of the next, and the window opens after both have settled. The enable flop's clock load cut the setup of the word register into the retiming flops at ss_hot from 21.9 to 19.5 ps, so the second `ck2` buffer went from nfin=3 to nfin=5, which gave 21.7 ps back (runs N4 and N5).

The model bench's block runs now switch the enable on transistors with kit flops as the gearbox launches it, and the model takes the lead that they measure. The first reading of each bit took the current from its window's opening, where at ss_hot the bridge's pulse from the bit before still peaks, and counted that pulse as a driven quiet bit. Each bit is now read about the delay at which the current best matches the bits' signs (run N3).

Two more failures of the enable run came up on the way. With the planted fault on `pulse_gen`'s even window, that window runs into the odd one, and the run stopped when it did not find four windows a nibble, before the model bench could show the fault; it now reads each nibble's first window and places the others a UI after it (run N10). In sign-off run 25 the run found no operating point at ss with 0.735 V and 0 °C, where source stepping alone fails on this deck; it now keeps ngspice's own order of operating-point methods (run N11, `runs/ci.md`).
