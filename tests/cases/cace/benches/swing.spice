* swing bench stand-in: prints a fixed swing below the stretch limit
xdut inp inn outp outn cmc vbn ibias vdd vss ota
Vsupply vdd 0 {vdd}
Vground vss 0 0
Iref vdd ibias 10u
Vinp inp vss 0.65
Vinn inn vss 0.65
Vcmc cmc vbn 0
.control
op
let swing_vpp = 0.9
print swing_vpp
.endc
.end
