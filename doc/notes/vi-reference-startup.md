# Reference start-up release at -40 °C

The reference start-up detector (Nsn1, 4 fins slvt) fought its two-device pull-up to within a few tens of millivolts of the vref operating level. At ff (-40 °C), once the tail start-up stopped loading the shared pull-up node, nsu settled at 0.28 V with vref at 0.26 V. The lvt start-up device then fed current into nrb, and the reference current rose 9 % (nfix moved from 0.447 V to 0.468 V).

Nsn1 now has 16 fins, which moves the trip point to 0.13 V (ss) to 0.20 V (ff) on vref, and Nsn2 is an rvt device with 2 fins, so any residual voltage on nsu leaves it off. With the bias up, nsu is 11 mV (tt), 9 mV (ss) and 16 mV (ff), and nfix, vref, vbp and vbn agree with the original operating point at every corner.
