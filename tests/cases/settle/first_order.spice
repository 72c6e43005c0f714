* first-order stand-in of the column stage for the settle measurement
* vd follows amp*(1 - exp(-(t - ta)/tau)) from the 50 % point of phi_a in each readout and is 0 before it
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vphi_a phi_a vss pulse(0 {vdd} 306n 1n 1n 492n 800n)
Bvd vd_stand_in vss V = time < 306.5n ? 0 : time < 800n ? {amp_x1}*(1 - exp(-(time - 306.5n)/{tau_x1})) :
+ time < 1106.5n ? 0 : {ramp_x2} ? {amp_x2}*(time - 1106.5n)/500n : {amp_x2}*(1 - exp(-(time - 1106.5n)/{tau_x2}))
Boutp outp vss V = 0.6 + v(vd_stand_in)/2
Boutn outn vss V = 0.6 - v(vd_stand_in)/2
