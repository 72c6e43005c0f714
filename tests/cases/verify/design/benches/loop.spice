* loop bench stand-in: prints a fixed phase margin and crossover
xdut inp inn outp outn cmc vbn ibias vdd vss ota
Vsupply vdd 0 {vdd}
Vground vss 0 0
Iref vdd ibias 10u
Vinp inp vss 0.65
Vinn inn vss 0.65
Vcmc cmc vbn 0
.control
op
let pm_deg = 70
let crossover_mhz = 20
print pm_deg
print crossover_mhz
.endc
.end
