* ota stand-in of ideal elements for tests/test_model.py: 1 mS into 1 Meg on each side, a second pole at 300 MHz
.subckt ota inp inn outp outn cmc vbn ibias vdd vss
Einput drive 0 inp inn 1
Rsecond drive second 1k
Csecond second 0 0.530516p
Gp vss outp second 0 0.5m
Gn outn vss second 0 0.5m
Gsinkp outp vss cmc vbn 100u
Gsinkn outn vss cmc vbn 100u
Ehalf half vss vdd vss 0.5
Rp outp half 1Meg
Rn outn half 1Meg
Cp outp vss 0.1p
Cn outn vss 0.1p
Vvbn nominal vss 0.3
Rvbn nominal vbn 1k
Rbias ibias vss 30k
Isupply vdd vss 100u
.ends ota
