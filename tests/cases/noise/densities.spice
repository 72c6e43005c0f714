* Noise densities of the stand-in's switches and OTA, from which the trnoise sources are sized
* Written by hand. Each switch resistance stands alone from its node to ground, so the node's density is the
* resistance's own. The OTA runs open loop with its inputs on sources and each output on 1 Ohm. The differential
* run refers its noise to Vin, and the common-mode run reads the current into each output as volts on 1 Ohm.
* rsum, rout and rbottom come from the header.
Vin inp 0 dc 0.65 ac 1
Vref inn 0 0.65
Vsupply vdd 0 1.2
Vground vss 0 0
Vcmc cmc 0 0.5
xdut inp inn outp outn cmc vbn ibias vdd vss ota
Rloadp outp 0 1 noisy=0
Rloadn outn 0 1 noisy=0
Bcm cm 0 V = (v(outp) + v(outn))/2
Rsum sum 0 {rsum}
Rout out 0 {rout}
Rbottom bottom 0 {rbottom}
.control
noise v(outp,outn) vin dec 1 1meg 10meg
let input_density = noise1.inoise_spectrum[0]
print input_density
noise v(cm) vin dec 1 1meg 10meg
let common_density = noise3.onoise_spectrum[0]
print common_density
noise v(sum) vin dec 1 1meg 10meg
let sum_density = noise5.onoise_spectrum[0]
print sum_density
noise v(out) vin dec 1 1meg 10meg
let out_density = noise7.onoise_spectrum[0]
print out_density
noise v(bottom) vin dec 1 1meg 10meg
let bottom_density = noise9.onoise_spectrum[0]
print bottom_density
.endc
.end
