# Aperture run on a stale copy of the receive buffers

The aperture block run (`benches/aperture.py`) clocks its amplifier through a copy of the even path of `rx_clkbuf`. When the receive buffers' clock stages moved to slvt for timing margin, the copy kept its lvt devices, so the aperture weights of the model bench runs on that commit, of the lanes made before run 18 and of `make lane-wire2` on commit 71d9d8d came from a clock edge that the receiver no longer has. `test_aperture_clock_copy_matches_rx_clkbuf` failed on the netlist and named the first device.

Fix: the copy's stages from the line input to `ck_e` moved to slvt, with the two stages that stay lvt in the cell left lvt (commit e14fedb), and the clock-path bench's stand-ins for the delay lines' inputs followed the line's slvt first stage. Run 18 used the corrected copy. Its lanes agree with the model within 11.8 %, against 12.4 % at ff_hot in the lane bench on commit 71d9d8d with the stale copy.
