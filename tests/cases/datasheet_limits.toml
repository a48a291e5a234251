kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "function"
figure = "regulation.vout_v"
unit = "V"
min = 0.882
max = 0.918

[[spec]]
name = "vout_1ma_mismatch"
figure = "regulation.vout_1ma_v"
unit = "V"
min = 0.882
max = 0.918
samples = 2

[[spec]]
name = "undershoot"
figure = "load_step.undershoot_mv"
unit = "mV"
max = 300

[[spec]]
name = "phase_margin"
figure = "stability.pm_deg"
unit = "deg"
min = 45
corners = ["tt", "ff_cold"]
at = {iload = 1e-4}

[[spec]]
name = "model_undershoot"
figure = "model.undershoot_error_pct"
unit = "%"
max = 15

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "ground_current_stretch"
figure = "steady.ignd_ua"
unit = "uA"
max = 12
corners = ["tt"]
at = {iload = 1e-4}
stretch = true
