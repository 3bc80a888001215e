# Model check stopped in training without its failure line

In run 12 the planted model fault (3 fF on the even window's closing chain) was not counted as caught. With the fault, `make check-model` stopped in training with `no_eye`, and the model bench raised its error before the line "model check failed", which the sign-off looks for. A link that the logic cannot train on is a failed check of the circuits, not a crash.

Fix: with `--strict` the model bench now prints "model check failed" with the training's status and flags when training does not finish, and exits 1. Run 13 caught all three faults.
