* run at tt, 1.2 V, 27 C
.option seed=1
.temp 27
.param vdd=1.2
.include cells.spice
.param cload=1p
xdut inp inn outp outn cmc vbn ibias vdd vss ota
.end
