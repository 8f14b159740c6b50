# Bias dead at power-up

In the whole core started from a supply ramp, vbp followed vdd through its decap, every ring tail was off, and nref and vtd sat near 0 V. The current-loop amplifier has an NMOS input pair, which is off with both inputs that low, so nothing pulled vbp down and the bias never started. The ring bench did not show it because it starts from a DC operating point that already has the tails on.

A start-up kick was added to vi: a detector on nref drives a small NMOS that pulls vbp down until the reference tail conducts. With it the bias reaches its operating point in about 4 ns at tt. The first version of the detector did not turn fully off (its output settled near 0.25 V) and leaked into vbp. The detector was then rebuilt (note "Tail start-up detector"), and the ring, which still stopped after the bias came up, was traced to the I_fix filter precharge (its own note).
