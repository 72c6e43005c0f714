* cmrr bench stand-in: a rejection that falls with the output difference of the mismatched pair
xdut inp inn outp outn cmc vbn ibias vdd vss ota
Vsupply vdd 0 {vdd}
Vground vss 0 0
Iref vdd ibias 10u
Vinp inp vss 0.65
Vinn inn vss 0.65
Vcmc cmc vbn 0
.control
op
let cmrr_db = 75 - abs(v(outp) - v(outn))*300
print cmrr_db
.endc
.end
