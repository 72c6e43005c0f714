* Ideal switched-capacitor CMFB that stands in for the cell in the bench tests
* Written by hand: Cc from each output to cmc, and Cs on each side between vocm and vbn in phi1 and between the
* output and cmc in phi2. Each transmission gate is a conductance chosen by its static clock levels.
* cx1_cmfb and cx2_cmfb load cmc in phi1 and in phi2 only, so a test can set the sense gain of each phase.
.param cc_cmfb=0.1p cs_cmfb=0.1p cx1_cmfb=0 cx2_cmfb=0 rdd_cmfb=120k ron_cmfb=1 roff_cmfb=1e15
.subckt cmfb outp outn vocm vbn cmc phi1 phi1b phi2 phi2b vdd vss
Ccp outp cmc {cc_cmfb}
Ccn outn cmc {cc_cmfb}
Csp csp_top csp_bottom {cs_cmfb}
Csn csn_top csn_bottom {cs_cmfb}
Xrefresh_p_top csp_top vocm phi1 phi1b vdd vss gate
Xrefresh_p_bottom csp_bottom vbn phi1 phi1b vdd vss gate
Xrefresh_n_top csn_top vocm phi1 phi1b vdd vss gate
Xrefresh_n_bottom csn_bottom vbn phi1 phi1b vdd vss gate
Xshare_p_top csp_top outp phi2 phi2b vdd vss gate
Xshare_p_bottom csp_bottom cmc phi2 phi2b vdd vss gate
Xshare_n_top csn_top outn phi2 phi2b vdd vss gate
Xshare_n_bottom csn_bottom cmc phi2 phi2b vdd vss gate
Cx1 cmc x1 {cx1_cmfb}
Xload_phi1 x1 vss phi1 phi1b vdd vss gate
Cx2 cmc x2 {cx2_cmfb}
Xload_phi2 x2 vss phi2 phi2b vdd vss gate
Rdd vdd vss {rdd_cmfb}
.subckt gate a b on off vdd vss
Bgate a b I = v(a, b) * ((v(on, vss) > v(vdd, vss)/2 || v(vdd, off) > v(vdd, vss)/2) ? 1/{ron_cmfb} : 1/{roff_cmfb})
.ends
.ends
