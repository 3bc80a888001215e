# The first cases of repeated losses passed on the faulty receiver

The first eleven cases of repeated losses of the forwarded clock all passed on the receiver as it stood, which has the fault of finding H1 (run R1 in `runs/logic.md`, model with logic). Each loss in idle woke the transmitter four words after the clock was back, so the hold had been released before the start word came, and each stop during the wake ones was judged at the wake after its burst, which any receiver reaches. The cases could not see the fault they were written for.

Fix: a loss in idle now wakes the transmitter a given count of words after the stop began, during the stop or just after it, and one sequence keeps a late wake. A stop during the wake ones is judged at the first wake whose start word the receiver matched after the flag, and that match must come before the next wake begins, so a burst that the start word should have recovered is judged on its own. With these cases the faulty receiver failed two wake sequences and six of seven idle sequences (runs R2 and R3). A first version of the second rule took a start word of the following wake as well, and failed both wake sequences on the mended receiver (run R4).
