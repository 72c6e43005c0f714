** ota stand-in for tests of mika_sizer.verify: an ideal tail, resistor loads and linear sinks
.subckt ota inp inn outp outn cmc vbn ibias vdd vss
* input pair, two unequal halves a side, 10 uA a side from the ideal tail
XMINP_1 outn inp tail vss sg13_lv_nmos w=2u l=1u ng=1
XMINP_2 outn inp tail vss sg13_lv_nmos w=4u l=1u ng=2
XMINN_1 outp inn tail vss sg13_lv_nmos w=4u l=1u ng=2
XMINN_2 outp inn tail vss sg13_lv_nmos w=2u l=1u ng=1
Itail tail vss 20u

* loads and common-mode sinks of 10 uA/V on cmc - vbn
Rloadp vdd outp 55k
Rloadn vdd outn 55k
Gsinkp outp vss cmc vbn 10u
Gsinkn outn vss cmc vbn 10u

* bias
Vvbn vbn vss 0.5
Rbias ibias vss 10k
.ends
