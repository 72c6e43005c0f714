* Linear OTA that stands in for the cell in the noise tests
* Written by hand: gm_ota/2 into each output from v(inpx) - v(inn) and ro_ota from each output to vmid_ota, so the
* differential gain is gm_ota*ro_ota with no input capacitance. Two noises, both white: rn_ota in series with inp
* gives an input density of 4 k T rn_ota, and rcm_ota drives gcm_ota into both outputs alike, a common-mode current
* density of 4 k T rcm_ota gcm_ota^2 at each output. ro_ota holds the outputs' common mode, so cmc does not act.
.param gm_ota=1m ro_ota=1meg rn_ota=1k rcm_ota=1k gcm_ota=0 vmid_ota=0.6
.subckt ota inp inn outp outn cmc vbn ibias vdd vss
Rnoise inp inpx {rn_ota}
Gp vss outp inpx inn {gm_ota/2}
Gn outn vss inpx inn {gm_ota/2}
Rcm cmx vss {rcm_ota}
Gcp vss outp cmx vss {gcm_ota}
Gcn vss outn cmx vss {gcm_ota}
Rop outp mid {ro_ota} noisy=0
Ron outn mid {ro_ota} noisy=0
Vmid mid vss {vmid_ota}
Vbn vbn vss 0.5
Rbias ibias vss 10k noisy=0
Rdd vdd vss 12k noisy=0
.ends
