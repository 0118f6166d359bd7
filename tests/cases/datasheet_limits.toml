kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.15
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.45
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "gain_typ"
figure = "frame.cg_uV_per_e"
min = 12
max = 18
unit = "uV/e-"
corners = ["tt"]
reason = "main function at the typical corner alone"
about = "conversion gain at tt"

[[spec]]
name = "gain"
figure = "frame.cg_uV_per_e"
min = 11
max = 20
unit = "uV/e-"
about = "conversion gain"

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"
at = {cpd = ["10f", "30f"]}
about = "phase margin"

[[spec]]
name = "noise"
figure = "noise.read_noise_mV"
max = 1.5
unit = "mV rms"
at = {temp = 85}
about = "read noise at 85 C"

[[spec]]
name = "agree"
figure = "model.max_err_mV"
max = 0.4
unit = "mV"
about = "model against transistors"

[[spec]]
name = "spread"
figure = "frame.cg_uV_per_e"
samples = 3
statistic = "sigma/mean"
max = 0.003
stretch = true
about = "conversion-gain mismatch"
