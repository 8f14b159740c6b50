# Operating point of the bias noise run at ss and -40 °C

The model bench failed at ss with the temperature crossed to -40 °C (`SIGNOFF_CORNER=ss SIGNOFF_TEMP=-40 .venv/bin/python benches/model.py`). It found the lock points of all three modes and fitted the loops, then stopped in the `.noise` run of vi and the ring at the band 7 lock point. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, and every node read nan. The same deck converged at -20 °C and failed at -30 °C.

The run holds the ring at its DC balance point with both bias loops closed, which has no attractor in a transient and only a narrow basin for Newton at low temperature. A shunt of 100 GΩ from every node to ground (`.option rshunt=1e11`) lets it converge at -40 °C. At -20 °C, where both converge, the shunt moves the frequency noise density by at most 0.028 % over 1 to 100 MHz. A shunt of 1 TΩ still failed, and 10 GΩ moved the density by 0.3 %.

`noise.bias_noise` now reruns the deck with the shunt only when the first run's log reports a failed operating point, and says so on stderr. Nothing changes at tt, ss and ff. The model bench then ran to the end at ss and -40 °C in 484 CPU s (development run, acb7573 circuits).
