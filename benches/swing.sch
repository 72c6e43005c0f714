v {xschem version=3.4.7 file_version=1.2
* swing bench of ota and cmfb: differential output range within 6 dB of the mid-scale gain
}
G {}
K {}
V {}
S {}
E {}
T {swing bench of ota and cmfb} -820 -560 0 0 0.6 0.6 {}
T {A DC servo holds v(outp) - v(outn) at the target voltage of Vtarget, and a DC sweep of the target from -1.5 V to 1.5 V in 5 mV steps reads the differential input that the OTA needs at every point, with the CMFB clocks static in phi1. The open-loop gain is d(vod)/d(vid) along the sweep, and the mid-scale gain is its value where vod = 0. swing_low_v and swing_high_v are the values of vod nearest to mid-scale on either side where the gain has fallen 6 dB below mid-scale, and swing_vpp is their distance. A sweep that does not reach vod = 0 or either end voids the run. iref, vicm and vocm are deck parameters set from the specification.} -820 -520 0 0 0.3 0.3 {}
T {supplies, reference and common mode} -780 -460 0 0 0.4 0.4 {}
C {vsource.sym} -780 -380 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -780 -410 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -350 0 1 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -620 -380 0 0 {name=Vground value=0 savecurrent=false}
C {lab_pin.sym} -620 -410 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 -350 0 1 {name=l4 sig_type=std_logic lab=0}
C {isource.sym} -460 -380 0 0 {name=Iref value=\{iref\}}
C {lab_pin.sym} -460 -410 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -460 -350 0 1 {name=l6 sig_type=std_logic lab=ibias}
C {vsource.sym} -300 -380 0 0 {name=Vocm value=\{vocm\} savecurrent=false}
C {lab_pin.sym} -300 -410 0 1 {name=l7 sig_type=std_logic lab=vocm}
C {lab_pin.sym} -300 -350 0 1 {name=l8 sig_type=std_logic lab=vss}
T {CMFB clocks, static in phi1} -780 -240 0 0 0.4 0.4 {}
C {vsource.sym} -780 -160 0 0 {name=Vphi1 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -780 -190 0 1 {name=l9 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -780 -130 0 1 {name=l10 sig_type=std_logic lab=vss}
C {vsource.sym} -620 -160 0 0 {name=Vphi1b value=0 savecurrent=false}
C {lab_pin.sym} -620 -190 0 1 {name=l11 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -620 -130 0 1 {name=l12 sig_type=std_logic lab=vss}
C {vsource.sym} -460 -160 0 0 {name=Vphi2 value=0 savecurrent=false}
C {lab_pin.sym} -460 -190 0 1 {name=l13 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -460 -130 0 1 {name=l14 sig_type=std_logic lab=vss}
C {vsource.sym} -300 -160 0 0 {name=Vphi2b value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 -190 0 1 {name=l15 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -300 -130 0 1 {name=l16 sig_type=std_logic lab=vss}
C {ota.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -40 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 -20 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} -120 0 0 0 {name=l19 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -120 20 0 0 {name=l20 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 -40 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 -20 0 1 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 0 0 1 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 -100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 80 0 1 {name=l25 sig_type=std_logic lab=vss}
C {cmfb.sym} 0 400 0 0 {name=xcmfb}
C {lab_pin.sym} -120 320 0 0 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} -120 340 0 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} -120 360 0 0 {name=l28 sig_type=std_logic lab=vocm}
C {lab_pin.sym} -120 380 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -120 400 0 0 {name=l30 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -120 420 0 0 {name=l31 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -120 440 0 0 {name=l32 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -120 460 0 0 {name=l33 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 120 320 0 1 {name=l34 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 0 260 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 520 0 1 {name=l36 sig_type=std_logic lab=vss}
T {output servo} -820 80 0 0 0.4 0.4 {}
C {vsource.sym} -780 180 0 0 {name=Vtarget value="dc 0" savecurrent=false}
C {lab_pin.sym} -780 150 0 1 {name=l37 sig_type=std_logic lab=target}
C {lab_pin.sym} -780 210 0 1 {name=l38 sig_type=std_logic lab=vss}
C {bsource.sym} -620 180 0 0 {name=Bfbp VAR=V FUNC="\{vicm\} + (v(target) - v(outp) + v(outn))/2"}
C {lab_pin.sym} -620 150 0 1 {name=l39 sig_type=std_logic lab=inp}
C {lab_pin.sym} -620 210 0 1 {name=l40 sig_type=std_logic lab=vss}
C {bsource.sym} -460 180 0 0 {name=Bfbn VAR=V FUNC="\{vicm\} - (v(target) - v(outp) + v(outn))/2"}
C {lab_pin.sym} -460 150 0 1 {name=l41 sig_type=std_logic lab=inn}
C {lab_pin.sym} -460 210 0 1 {name=l42 sig_type=std_logic lab=vss}
T {CMFB steady state} -780 320 0 0 0.4 0.4 {}
C {bsource.sym} -780 400 0 0 {name=Bcm VAR=V FUNC="v(vbn) + (v(outp) + v(outn))/2 - \{vocm\}"}
C {lab_pin.sym} -780 370 0 1 {name=l43 sig_type=std_logic lab=cmset}
C {lab_pin.sym} -780 430 0 1 {name=l44 sig_type=std_logic lab=vss}
C {ind.sym} -620 400 0 0 {name=Lcm value=1T}
C {lab_pin.sym} -620 370 0 1 {name=l45 sig_type=std_logic lab=cmset}
C {lab_pin.sym} -620 430 0 1 {name=l46 sig_type=std_logic lab=cmc}
C {code_shown.sym} 300 120 0 0 {name=measures only_toplevel=true value="
.control
* Sweep the target past both rails
dc vtarget -1.5 1.5 5m
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let gain = deriv(vod)/deriv(vid)

* Gain at mid-scale
meas dc target_mid when vod=0
meas dc gain_mid find gain when vod=0
let gain_mid_db = db(gain_mid)
print gain_mid_db

* Find the nearest end on each side, 6 dB down
let gain_end = gain_mid*10^(-6/20)
meas dc swing_low_v find vod when gain=$&gain_end rise=last to=$&target_mid
meas dc swing_high_v find vod when gain=$&gain_end fall=1 from=$&target_mid
let swing_vpp = swing_high_v - swing_low_v
print swing_vpp
.endc
"}
