# Lane deck without its receive slice

The whole-lane deck of run 2 in `runs/lane.md` stopped with `no such vector xrx.ck_e`. The deck generator included the
`putik_rx` subcircuit but never instantiated it, so ngspice simulated the transmitter and the
channel alone and the saved receive nodes did not exist.

Fix: the lane deck instantiates `xrx` with the receive slice's full port list, and any missing
saved vector stops the bench as a failure, never as an empty figure.
