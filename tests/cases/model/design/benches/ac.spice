* ac bench of ota and cmfb for tests/test_model.py
.param cload=1p
.param iref=10u
.param vicm=0.65
.param vocm={vdd/2}
xdut inp inn outp outn cmc vbn ibias vdd vss ota
xcmfb outp outn vocm vbn cmc phi1 phi1b phi2 phi2b vdd vss cmfb
Vsupply vdd 0 {vdd}
Vground vss 0 0
Iref vdd ibias {iref}
Vocm vocm vss {vocm}
Vphi1 phi1 vss 0
Vphi1b phi1b vss {vdd}
Vphi2 phi2 vss {vdd}
Vphi2b phi2b vss 0
Cloadp outp vss {cload}
Cloadn outn vss {cload}
* DC feedback through the inductors, AC drive through the capacitors
Bfbp fbp vss V = {vicm} - (v(outp) - v(outn))/2
Lfbp fbp inp 1T
Vacp acp vss dc 0 ac 0.5
Cinp acp inp 1
Bfbn fbn vss V = {vicm} + (v(outp) - v(outn))/2
Lfbn fbn inn 1T
Vacn acn vss dc 0 ac 0.5 180
Cinn acn inn 1
Bcm cmset vss V = v(vbn) + (v(outp) + v(outn))/2 - {vocm}
Lcm cmset cmc 1T
.control
op
ac dec 20 1 10G
.endc
.end
