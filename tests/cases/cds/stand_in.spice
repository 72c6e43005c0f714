* ideal stand-in of cds_column for the cds measurements
* The stage holds the column where each early clock falls and, in amplify, drives
* vd = gain * (held reset level - held signal level) + offset about vocm + drift. Readouts before the last two of
* each gain take their own gain and drift, so that a measure of the wrong readouts shows.
.param last_x1_start=6400n last_x2_start=9600n
.subckt cds_column col vicm vocm ibias phi_rst phi_rstb phi_s phi_sb phi_r phi_rb phi_se phi_seb phi_re phi_reb
+ phi_a phi_ab phi1 phi1b phi2 phi2b gain2 gain2b cmc outp outn vdd vss
Bcopy copy vss V = v(col)
Ssignal copy held_signal phi_se vss hold
Chsignal held_signal vss 1p
Sreset copy held_reset phi_re vss hold
Chreset held_reset vss 1p
.model hold sw vt=0.6 vh=0.01 ron=1 roff=1e15
Bgain gain vss V = time < {last_x1_start} ? {gain_early_x1} : time < {last_x1_start + 1600n} ? {gain_x1} :
+ time < {last_x2_start} ? {gain_early_x2} : {gain_x2}
Bdrift drift vss V = time < {last_x2_start} ? {drift_early} : {drift}
Bvd vd vss V = v(phi_a)/v(vdd) * (v(gain) * (v(held_reset) - v(held_signal)) + {offset})
Boutp outp vss V = v(vocm) + v(drift) + v(vd)/2
Boutn outn vss V = v(vocm) + v(drift) - v(vd)/2
Idd vdd vss {idd}
Rbias ibias vss 10k
Ccmc cmc vss 0.1p
.ends
