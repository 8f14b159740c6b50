# Follower headroom at the top of the window

The reference tail's drain is held at vtd, and with a weak-inversion slvt pair vtd is only about 0.27 V at tt. Both followers sink their current from that node. At vctrl 0.50 V the drop on Rvi is 0.196 V (tt), 0.193 V (ss) and 0.198 V (ff), inside the 0.20 V limit, but the follower's drain-source voltage is then below 0.1 V and the device is close to triode. The top of every band flattens as a result (in the tt sweep the last 0.1 V step of vctrl gives about 20 % less frequency than the one below it). The fixed follower, with about 0.21 V on Rfx, has the same small margin.

The fix is to raise vtd rather than to shrink the follower drop, since the control window fixes the source swing. A pair of higher threshold (rvt) keeps the same weak-inversion gain and moves vtd up by roughly 0.1 V, which still leaves about 0.26 V across the tails at ss. It has not been simulated yet.
