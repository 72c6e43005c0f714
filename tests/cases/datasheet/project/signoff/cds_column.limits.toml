# CDS column stage, a small specification for the datasheet tests

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40

# Binding rows
[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 52
unit = "dB"
cell = "ota"
about = "differential DC gain, 1 pF on each output"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 2
unit = "mV"
cell = "ota"
samples = 40
statistic = "sigma"
about = "input-referred offset, signed, one value per mismatch sample"

[[spec]]
name = "supply_current"
figure = "ac.idd_ua"
max = 300
unit = "uA"
cell = "ota"
about = "total current from VDD, bias and common-mode feedback included"

# Stretch rows
[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 60
unit = "dB"
cell = "ota"
samples = 3
stretch = true
about = "common-mode to differential rejection at 1 kHz, every mismatch sample"

[[spec]]
name = "output_swing"
figure = "swing.swing_vpp"
min = 1.0
unit = "Vpp"
cell = "ota"
stretch = true
about = "differential output range within 6 dB of the mid-scale gain"

[[spec]]
name = "area"
figure = "cds_column.area_um2"
max = 6000
unit = "um2"
stretch = true
about = "whole column stage"
