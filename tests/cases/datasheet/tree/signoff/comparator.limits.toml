kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 125

[[spec]]
name = "noise_m7"
figure = "noise.noise_m7_uv"
max = 150
unit = "uV"
about = "mode-7 input-referred noise, rms"

[[spec]]
name = "offset_m7"
figure = "offset_m7.offset_mv"
min = -15
max = 15
unit = "mV"
samples = 4
statistic = "3sigma"
about = "mode-7 offset, |mean| + 3 sigma over 40 fixed-seed samples"

[[spec]]
name = "offset_sigma_m7"
figure = "offset_m7.offset_mv"
samples = 4
statistic = "sigma"
unit = "mV"
stretch = true
about = "mode-7 offset sigma, the denominator of offset_sigma_ratio"

[[spec]]
name = "offset_sigma_m1"
figure = "offset_m1.offset_mv"
samples = 4
statistic = "sigma"
unit = "mV"
stretch = true
about = "mode-1 offset sigma, the numerator of offset_sigma_ratio"

[[goal]]
figure = "offset_sigma_ratio"
value = "spec.offset_sigma_m1 / spec.offset_sigma_m7"
min = 1.8

[[spec]]
name = "decision_m1"
figure = "decision.tdec_ns"
max = 5
unit = "ns"
about = "mode-1 decision time at |dVin| = 1 mV, both signs"

[[spec]]
name = "energy_m7"
figure = "modes.energy_m7_pj"
max = 5
unit = "pJ"
about = "mode-7 energy per decision"

[[spec]]
name = "area"
figure = "tdc_comparator.area_um2"
max = 30000
unit = "um2"
about = "comparator area (0.03 mm2)"

[[spec]]
name = "delay_prediction"
figure = "modes.delay_error_pct"
min = -30
max = 30
unit = "%"
about = "per-mode decision delay, simulated against the sizing's prediction, modes 1 to 7"

[[spec]]
name = "energy_prediction"
figure = "modes.energy_error_pct"
min = -30
max = 30
unit = "%"
about = "per-mode energy, simulated against the sizing's prediction, modes 1 to 7"

[[spec]]
name = "noise_prediction"
figure = "noise.noise_error_pct"
min = -30
max = 30
unit = "%"
about = "per-mode input noise, modes 1 to 7, simulated against the sizing's prediction"

[[spec]]
name = "noise_m1"
figure = "noise.noise_m1_uv"
max = 300
unit = "uV"
stretch = true
about = "mode-1 input-referred noise, rms"

[[spec]]
name = "reset_current"
figure = "reset.ireset_ua"
unit = "uA"
stretch = true
about = "supply current in the reset phase"

[[spec]]
name = "kickback"
figure = "kickback.kickback_mv"
unit = "mV"
stretch = true
about = "kickback onto the inputs through the stated source resistance"

[[spec]]
name = "offset_drift"
figure = "offset_drift.drift_mv"
unit = "mV"
samples = 10
stretch = true
about = "mode-7 offset drift across Vcom from 0.4 to 0.8 V (0.4, 0.6 and 0.8 V)"
