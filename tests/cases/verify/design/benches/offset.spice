* offset bench stand-in: output difference of the mismatched pair over a nominal gain of 10
xdut inp inn outp outn cmc vbn ibias vdd vss ota
Vsupply vdd 0 {vdd}
Vground vss 0 0
Iref vdd ibias 10u
Vinp inp vss 0.65
Vinn inn vss 0.65
Vcmc cmc vbn 0
.control
op
let vos_mv = (v(outp) - v(outn))*100
print vos_mv
.endc
.end
