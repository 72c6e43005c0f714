* Limiting OTA that stands in for the cell in the swing bench tests
* Written by hand: vod = vhigh tanh(a0 vid/vhigh) for vid above zero and vlow tanh(a0 vid/vlow) below, so the gain is
* a0 (1 - (vod/vhigh)^2) above and a0 (1 - (vod/vlow)^2) below. It falls 6 dB below a0 at vod = 0.70627 vhigh and at
* vod = -0.70627 vlow. The outputs sit vod/2 either side of a common mode that cmc - vbn sets as in ideal_ota.spice.
.param a0=500 vhigh=0.6 vlow=0.6 vmid=0.6
.subckt ota inp inn outp outn cmc vbn ibias vdd vss
Bvod vod vss V = v(inp, inn) >= 0 ? vhigh*tanh(a0*v(inp, inn)/vhigh) : vlow*tanh(a0*v(inp, inn)/vlow)
Ep outp cm vod vss 0.5
En cm outn vod vss 0.5
Ecm cm mid vbn cmc 100
Vmid mid vss {vmid}
Vbn vbn vss 0.5
Rbias ibias vss 10k
.ends
