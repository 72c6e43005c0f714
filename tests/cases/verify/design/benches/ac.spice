* ac bench of ota: open-loop gain, unity-gain frequency and supply current
* Copy of the ac body deck that mika-sizer size netlisted by xschem from benches/ac.sch
.param cload=1p
.param iref=10u
.param vicm=0.65
.param vocm={vdd/2}
**.subckt ac
xdut inp inn outp outn cmc vbn ibias vdd vss ota
Vsupply vdd 0 {vdd}
Vground vss 0 0
Iref vdd ibias {iref}
Bfbp fbp vss V = {vicm} - (v(outp) - v(outn))/2 m=1
Lfbp fbp inp 1T m=1
Vacp acp vss dc 0 ac 0.5
Cinp acp inp 1 m=1
Bfbn fbn vss V = {vicm} + (v(outp) - v(outn))/2 m=1
Lfbn fbn inn 1T m=1
Vacn acn vss dc 0 ac 0.5 180
Cinn acn inn 1 m=1
Bcm cmset vss V = v(vbn) + (v(outp) + v(outn))/2 - {vocm} m=1
Lcm cmset cmc 1T m=1
Cloadp outp vss {cload} m=1
Cloadn outn vss {cload} m=1
**** begin user architecture code


.control
op
let idd_ua = -i(vsupply)*1e6
print idd_ua
ac dec 20 1 10G
let vod_db = db(v(outp) - v(outn))
meas ac gain_db find vod_db at=10
meas ac ugf_hz when vod_db=0 fall=1
let ugf_mhz = ugf_hz/1e6
print ugf_mhz
.endc


**** end user architecture code
**.ends


.end
