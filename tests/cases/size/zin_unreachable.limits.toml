# the TIA specification with a Zin limit that no candidate meets
kind = "analog"
kit = "ihp-sg13g2"

# corners: slow transistors with high-R high-C passives and a low reference current, fast with the opposite
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {iref_scale = 1.0}

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
params = {iref_scale = 0.98}

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
params = {iref_scale = 0.98}

[[corner]]
name = "ff_cold_high"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
params = {iref_scale = 1.02}

[[corner]]
name = "ff_hot_high"
process = "ff"
vdd = 1.32
temp = 125
res = "bcs"
cap = "bcs"
params = {iref_scale = 1.02}

# binding rows
[[spec]]
name = "zin_100k"
figure = "zin.zin_100k_ohm"
max = 10
unit = "ohm"
about = "differential |Zin| at 100 kHz"

[[spec]]
name = "zin_ratio"
figure = "zin.zin_ratio_db"
min = 20
unit = "dB"
about = "|Zin| at 20 MHz over |Zin| at 100 kHz"

[[spec]]
name = "dc_gain"
figure = "loop.dc_gain_db"
min = 45
unit = "dB"
about = "open-loop DC gain, differential loop probe"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "differential loop phase margin"

[[spec]]
name = "cm_phase_margin"
figure = "loop.cm_pm_deg"
min = 55
unit = "deg"
about = "common-mode feedback loop phase margin"

[[spec]]
name = "noise_10m"
figure = "noise.vn_10m_nv"
max = 4
unit = "nV/rtHz"
about = "input-referred noise at 10 MHz, open-circuit voltage at the input port"

[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
max = 3
unit = "mA"
about = "supply current, vdd plus the 20 uA reference"

[[spec]]
name = "starts"
figure = "startup.started"
min = 1
about = "bias and common mode settle after a supply ramp (1 when they do)"

[[spec]]
name = "model_zin"
figure = "model.zin_error_db"
max = 1
unit = "dB"
corners = ["tt"]
reason = "the Verilog-A model is a typical-corner view of the block"
about = "Verilog-A |Zin| against the extracted block, 10 kHz to 100 MHz"

# stretch rows
[[spec]]
name = "offset_3sigma"
figure = "offset.vos_mv"
min = -10
max = 10
unit = "mV"
samples = 40
statistic = "3sigma"
stretch = true
about = "differential offset, mean plus and minus three sigma"

[[spec]]
name = "area"
figure = "tia.area_um2"
max = 20000
unit = "um2"
stretch = true
about = "layout area"
