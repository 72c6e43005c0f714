* Ideal two-pole OTA that stands in for the cell in the probe tests
* Written by hand. Differential path: gm1/2 of each side into r1 || c1, then gm2 into ro, so the differential gain
* is gm1*r1*gm2*ro with poles 1/(r1 c1) and 1/(ro Cout). Common-mode path: cmc - vbn through gy into ry || cy, then
* gcm2 sinks from each output, a gain of gy*ry*gcm2*ro with poles 1/(ry cy) and 1/(ro Cout). cg loads cmc and cin
* loads each input.
.param gm1=1m r1=10k c1=0.3p gm2=60u ro=1meg vmid=0.6 gy=1m ry=10k cy=0.3p gcm2=60u cg=0.2p cin=0 rdd=12k
.subckt ota inp inn outp outn cmc vbn ibias vdd vss
G1p vss xp inp inn {gm1/2}
G1n vss xn inn inp {gm1/2}
R1p xp vss {r1}
R1n xn vss {r1}
C1p xp vss {c1}
C1n xn vss {c1}
G2p vss outp xp vss {gm2}
G2n vss outn xn vss {gm2}
Rop outp mid {ro}
Ron outn mid {ro}
Vmid mid vss {vmid}
Gy vss y cmc vbn {gy}
Ry y vss {ry}
Cy y vss {cy}
Gcp outp vss y vss {gcm2}
Gcn outn vss y vss {gcm2}
Cg cmc vss {cg}
Cinp inp vss {cin}
Cinn inn vss {cin}
Vbn vbn vss 0.5
Rbias ibias vss 10k
Rdd vdd vss {rdd}
.ends
