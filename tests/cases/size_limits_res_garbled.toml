kind = "analog"
kit = "sky130"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 125
res = "medium"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

# LINEARITY
[[spec]]
name = "inl"
figure = "linearity.inl_lsb"
max = 0.5
unit = "LSB"
about = "largest |INL| over the 1024 codes after pre-correction with weights measured on the extracted array, endpoint fit, LSB at 10 bits"
cell = "dac10"

[[spec]]
name = "dnl"
figure = "linearity.dnl_lsb"
max = 0.5
unit = "LSB"
about = "largest |DNL| over the 1024 codes after pre-correction with weights measured on the extracted array, LSB at 10 bits"
cell = "dac10"

[[spec]]
name = "mc_linearity"
figure = "linearity.within"
min = 0.95
samples = 40
statistic = "mean"
corners = ["tt"]
reason = "the specification sets the mismatch yield at the typical corner"
about = "share of 40 fixed-seed mismatch samples with both |INL| and |DNL| within 0.5 LSB (at least 38 of 40)"
cell = "dac10"

# OUTPUT
[[spec]]
name = "full_scale"
figure = "fullscale.full_scale_ma"
min = 0.85
max = 1.15
unit = "mA"
at = {temp = [-40, 27, 125]}
about = "differential full-scale current, I(outp) + I(outn) with every source steered to outp"
cell = "dac10"

[[spec]]
name = "noise"
figure = "noise.onoise_pa"
max = 40
unit = "pA/rtHz"
about = "differential output noise current at 1 MHz at the full-scale code, from .noise"
cell = "dac10"

[[spec]]
name = "settling"
figure = "settling.settle_ns"
max = 5
unit = "ns"
about = "time for the output to settle within 0.5 LSB after the major-carry step between codes 511 and 512, at transistor level"
cell = "dac10"

[[spec]]
name = "array_area"
figure = "dac10_array.area_um2"
max = 120000
unit = "um2"
about = "area of the current-source array, 0.12 mm2"

# STRETCH
[[spec]]
name = "sfdr"
figure = "sfdr.sfdr_db"
min = 60
unit = "dB"
stretch = true
corners = ["tt"]
reason = "a coherent transient of the whole extracted array takes several minutes, so the typical corner alone is run"
about = "spurious-free dynamic range from a short coherent-sampled transient"
cell = "dac10"

[[spec]]
name = "area_ratio"
figure = "conventional.area_ratio"
stretch = true
about = "current-source gate area of a conventional 10-bit binary design sized by the same tool, over that of this design, schematic only"
