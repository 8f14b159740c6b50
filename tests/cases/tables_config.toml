[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, cwire = 0.15e-15}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {rscale = 1.2, cscale = 1.2, cwire = 0.15e-15}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = {rscale = 0.8, cscale = 0.8, cwire = 0.15e-15}

[[spec]]
name = "pump_match"
figure = "cp.updn_mismatch_pct_worst"
max = 5
unit = "%"

[[spec]]
name = "divider_fmax"
figure = "divn.fmax_ghz"
min = 4.6
unit = "GHz"

[[spec]]
name = "cycles_ring_frequency"
figure = "cycles.ring_ghz_at_step"
min = 5.97
max = 6.03
unit = "GHz"

[[spec]]
name = "power"
figure = "cycles.power_mw"
max = 20
unit = "mW"
corners = ["tt"]

[[spec]]
name = "ring_divide_ff_rc_high"
figure = "ring.iq_divide_errors"
max = 0
corners = ["ff"]
at = {rscale = 1.2, cscale = 1.2}

[[spec]]
name = "reference_spur"
figure = "model.spur_dbc"
max = -35
unit = "dBc"
stretch = true

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
