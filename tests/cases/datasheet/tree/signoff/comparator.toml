# the rows and corners of signoff/comparator.toml at commit 4544881, at four samples
include = "signoff/comparator.limits.toml"

[[spec]]
name = "function_errors"
figure = "function.function_errors"
max = 0
cell = "tdc_comparator"
about = "cycles of the function sequence with a wrong, missing or early output, or a mode that did not take effect"

[[spec]]
name = "outputs_in_reset"
figure = "function.outputs_in_reset"
max = 0
cell = "tdc_comparator"
about = "cycles of the function sequence with an output above vdd/2 while clk is low"

[[spec]]
name = "offset_m7_extremes"
figure = "offset_m7.offset_mv"
min = -15
max = 15
unit = "mV"
samples = 4
statistic = "3sigma"
corners = ["ss_cold", "ff_hot"]
reason = "offset_m7 holds tt, the locked row's corner"
cell = "tdc_comparator"
about = "mode-7 offset at the extremes, |mean| + 3 sigma over 40 fixed-seed samples"
