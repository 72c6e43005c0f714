* Ideal one-pole OTA that stands in for the cell in the ac bench tests
* Written by hand: A0 = gm*ro, pole 1/(2 pi ro cload), supply current vdd/rdd plus the 10 uA reference.
.param gm=100u ro=10meg vos=0 rdd=12k vmid=0.6
.subckt ota inp inn outp outn cmc vbn ibias vdd vss
Vos inpo inp {vos}
Gp vss outp inpo inn {gm/2}
Gn outn vss inpo inn {gm/2}
Rp outp cm {ro}
Rn outn cm {ro}
Ecm cm mid vbn cmc 100
Vmid mid vss {vmid}
Vbn vbn vss 0.5
Rbias ibias vss 10k
Rdd vdd vss {rdd}
.ends
