* Ideal one-pole OTA with set rejection that stands in for the cell in the cmrr and psrr bench tests
* Written by hand: the ideal OTA of ideal_ota.spice with two more differential output currents, gcd times the input
* common mode and gdd times vdd. The differential gain is gm*ro, the common-mode-to-differential gain gcd*ro and the
* vdd-to-differential gain gdd*ro, all behind the one output pole, so CMRR is gm/gcd and PSRR is gm/gdd.
.param gm=100u ro=10meg gcd=0 gdd=0 rdd=12k vmid=0.6
.subckt ota inp inn outp outn cmc vbn ibias vdd vss
Gp vss outp inp inn {gm/2}
Gn outn vss inp inn {gm/2}
Gcdpp vss outp inp vss {gcd/4}
Gcdpn vss outp inn vss {gcd/4}
Gcdnp outn vss inp vss {gcd/4}
Gcdnn outn vss inn vss {gcd/4}
Gddp vss outp vdd vss {gdd/2}
Gddn outn vss vdd vss {gdd/2}
Rp outp cm {ro}
Rn outn cm {ro}
Ecm cm mid vbn cmc 100
Vmid mid vss {vmid}
Vbn vbn vss 0.5
Rbias ibias vss 10k
Rdd vdd vss {rdd}
.ends
