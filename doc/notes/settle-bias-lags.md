# Settling run without the bias-loop lags

The settling run drove its Verilog-A oscillator straight from vctrl. In the circuit the ring frequency follows vctrl through the bias loops of the V-I converter and the ring, which the fitted model carries as two first-order lags (design note "Bias step is two lags, not one pole"). The settling run was therefore gentler than the circuit and than the model it is compared with.

The settle bench now fits the two lags with the model's fit (`loopmodel.bias_loop`, a 10 mV vctrl step through vi, ring and d2c) at the band and lock voltage it has found, and places them in the oscillator's input as `model/loop.cir` does. A unity controlled source senses vctrl without loading it and drives one RC lag for each time constant, and a behavioural sum of the two drives the oscillator. The PFD, the pump and the filter stay on transistors and nothing is inserted between them.

The runs below are the settle bench on the schematic (PFD, pump and filter on transistors, oscillator and dividers behavioural), once without the lags from the bench script at the corner and once with them under `signoff sim`, at the same band, lock voltage and pump code. The static offset is the mean edge error over the last 40 reference cycles of the 1 µs run.

| Corner | Slow lag | Fast lag | Slow share | settled_ns without / with | Static offset without / with |
|---|---|---|---|---|---|
| tt | 2.35 ns | 239 ps | 1.18 | 60 / 60 | -2.86 / -2.84 ps |
| ss | 4.86 ns | 985 ps | 1.51 | 60 / 60 | -2.73 / -2.70 ps |
| ff | 1.00 ns | 285 ps | 1.16 | 60 / 60 | -3.10 / -3.03 ps |

A slow share above 1 means the fast part is negative, so the ring frequency first moves against a vctrl step. The slow lag is at least five times shorter than the loop's time constant, about 23 to 32 ns at its bandwidth of 5 to 7 MHz, so the settling time does not change and the offset moves by less than 0.1 ps. The mean of the 40 cycles before the last 40 is 1.3 to 1.5 ps more negative at every corner, so the offset is still creeping towards zero at the end of the run.

The lags add about 1 % of Newton iterations to the closed run and a lag fit of 15 to 23 CPU s. A run at ss with pump code 5 in place of 7 settled in 72 ns with an offset of -4.06 ps, which comes from the lower pump current and not from the lags.
