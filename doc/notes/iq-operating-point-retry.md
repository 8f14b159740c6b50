# iq: operating-point retry read as a failed bench

With the KLU solver in the iq deck, source stepping failed at ff on seeds 109 and 113, and the bench ran both again with ngspice's own operating-point search, as it is meant to. The message for that retry carried the log's error text with its line break, so one line of the command's output began with "Error", and signoff reported the bench as failed although every seed had a figure. The retry message is now printed on one line.

The deck keeps the sparse solver. On the same two operating points source stepping converges in about 4 s with the sparse solver, while with KLU it fails on both, on seed 109 only after 131 s.
