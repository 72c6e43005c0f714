* Shelved OTA that stands in for the cell in the swing bench tests
* Written by hand. Above zero the gain is a0 up to vid = x1h, kh*a0 from x1h to x2h, a0 again from x2h to x3h and
* a0/1000 beyond, and below zero the same with kl, x1l, x2l and x3l. Each step is a logistic of width w in vid, so
* vod sums softplus ramps. A shelf below 6 dB ends the range in its first step, although the gain comes back past it.
* The outputs sit vod/2 either side of a common mode set as in ideal_ota.spice.
.param a0=20 kh=1 x1h=12m x2h=28m x3h=33m kl=1 x1l=12m x2l=28m x3l=33m w=1m vmid=0.6
.func shelf_ramp(u) {max(u, 0) + w*ln(1 + exp(-abs(u)/w))}
.subckt ota inp inn outp outn cmc vbn ibias vdd vss
Bvod vod vss V = a0*(v(inp, inn)
+ - (1 - kh)*(shelf_ramp(v(inp, inn) - x1h) - shelf_ramp(v(inp, inn) - x2h)) - 0.999*shelf_ramp(v(inp, inn) - x3h)
+ + (1 - kl)*(shelf_ramp(-v(inp, inn) - x1l) - shelf_ramp(-v(inp, inn) - x2l)) + 0.999*shelf_ramp(-v(inp, inn) - x3l))
Ep outp cm vod vss 0.5
En cm outn vod vss 0.5
Ecm cm mid vbn cmc 100
Vmid mid vss {vmid}
Vbn vbn vss 0.5
Rbias ibias vss 10k
.ends
