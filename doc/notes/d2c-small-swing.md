# Converter overlap at a small ring swing

The clock-path testbenches drove d2c from sines of 0.01 to 0.25 V, but the ring's outputs at band 7 and vctrl 0.50 V swing only from 0.016 to 0.112 V at tt, 0.044 to 0.110 V at ss and 0.013 to 0.092 V at ff (the d2c and div2iq testbenches' own ring runs, schematic). The runs at 1.1 times the top frequency now use those levels, and d2c and div2iq count every edge there at every corner. At a lower frequency the same small swing crosses more slowly, ck and ckb overlap high, and the divider follows ck, as the design note "Divider follows ck when ck and ckb overlap" describes. With the ff levels of the top point, div2iq with its core loads gave 11 ratio errors at i and 11 at q over 24 ring cycles at 4.8 GHz.

A one-fin pull-down in the first output inverter of each converter (instead of two fins) raises its trip, so ck and ckb overlap low instead. That removed every error at 4.8 GHz, but at 3.5 GHz with the same levels it still gave 10 and 11 errors, and it takes the duty of ck at full swing back toward the 44.9 % of the design note "d2c duty". It was not kept.

The lower bands are fixed in the divider instead, which now holds both latches while ck and ckb are both high (design note "Divider follows ck when ck and ckb overlap"). The converter is unchanged, and its outputs still overlap high at a small swing.
