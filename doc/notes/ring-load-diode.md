# Load diode and vbn range

With slvt devices for both halves of the load, the lowest bands drove vbn down to about 0.17 V. There the vbn device is nearly off and the diode carries most of the current, so the load is no longer a resistor and the falling edge slows. Band 0 then tuned backwards (3.80 GHz at vctrl 0.50 V against 4.05 GHz at 0.20 V), and the swing amplifier was at the bottom of its output range.

The diode is now an lvt device and both load devices use l=21n with 2 x 140 fins, so vbn stays between about 0.22 V (band 0, vctrl 0.20 V) and 0.33 V (band 7, vctrl 0.50 V) at the typical corner. The diode still clamps the output, while the vbn device sets the resistance. Note that the frequency still rises faster than the tail current in the low bands, because vbn is close to threshold there.
