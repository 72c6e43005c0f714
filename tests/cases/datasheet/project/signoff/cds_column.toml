# Sign-off of the CDS column stage, a small configuration for the datasheet tests
include = "signoff/cds_column.limits.toml"

[vars]
design = "build/cds_column"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[cell]]
name = "ota"
layout = "$design/layout/ota.gds"
schematic = "$design/ota.spice"
ports = "inp inn outp outn cmc vbn ibias vdd vss"
parasitics = "rc"

[[cell]]
name = "cds_column"
layout = "$design/layout/cds_column.gds"
schematic = "$design/cds_column.spice"
ports = "col vicm vocm ibias phi_s phi_sb cmc outp outn vdd vss"
parasitics = "rc"

[[bench]]
name = "ac"
deck = "$design/benches/ac.short.spice"

[[spec]]
name = "cds_gain_x1"
figure = "cds.gain_x1"
min = 0.98
max = 1.01
unit = ""
cell = "cds_column"
about = "differential output change of one readout at gain x1 over the difference of the two samples"

[[spec]]
name = "cds_vocm_drift"
figure = "cds.vocm_drift_mv"
max = 30
unit = "mV"
cell = "cds_column"
about = "distance of the output common mode from vocm after the last readout"
