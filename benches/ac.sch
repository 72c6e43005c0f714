v {xschem version=3.4.7 file_version=1.2
* ac bench of ota and cmfb: open-loop gain, unity-gain frequency and supply current
}
G {}
K {}
V {}
S {}
E {}
T {ac bench of ota and cmfb} -820 -500 0 0 0.6 0.6 {}
T {Open loop with cload on each output. The CMFB clocks are static in phi2, so Cc and Cs load each output as in the amplify phase, and idd_ua counts both cells. cload, iref, vicm and vocm are deck parameters set from the specification. The inductors close the DC loops and open above a few hertz.} -820 -460 0 0 0.3 0.3 {}
T {supplies and reference} -820 -420 0 0 0.4 0.4 {}
T {input DC feedback and AC stimulus} -820 -140 0 0 0.4 0.4 {}
T {CMFB steady state} -820 280 0 0 0.4 0.4 {}
T {loads} 300 -140 0 0 0.4 0.4 {}
T {CMFB clocks, static in phi2} -820 540 0 0 0.4 0.4 {}
C {ota.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -40 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 -20 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -120 0 0 0 {name=l3 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -120 20 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 -40 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 -20 0 1 {name=l6 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 0 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 80 0 1 {name=l9 sig_type=std_logic lab=vss}
C {vsource.sym} -780 -340 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -780 -370 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -310 0 1 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} -620 -340 0 0 {name=Vground value=0 savecurrent=false}
C {lab_pin.sym} -620 -370 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 -310 0 1 {name=l13 sig_type=std_logic lab=0}
C {isource.sym} -460 -340 0 0 {name=Iref value=\{iref\}}
C {lab_pin.sym} -460 -370 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -460 -310 0 1 {name=l15 sig_type=std_logic lab=ibias}
C {bsource.sym} -780 -40 0 0 {name=Bfbp VAR=V FUNC="\{vicm\} - (v(outp) - v(outn))/2"}
C {lab_pin.sym} -780 -70 0 1 {name=l16 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -780 -10 0 1 {name=l17 sig_type=std_logic lab=vss}
C {ind.sym} -540 -40 0 0 {name=Lfbp value=1T}
C {lab_pin.sym} -540 -70 0 1 {name=l18 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -540 -10 0 1 {name=l19 sig_type=std_logic lab=inp}
C {vsource.sym} -400 -40 0 0 {name=Vacp value="dc 0 ac 0.5" savecurrent=false}
C {lab_pin.sym} -400 -70 0 1 {name=l20 sig_type=std_logic lab=acp}
C {lab_pin.sym} -400 -10 0 1 {name=l21 sig_type=std_logic lab=vss}
C {capa.sym} -260 -40 0 0 {name=Cinp value=1}
C {lab_pin.sym} -260 -70 0 1 {name=l22 sig_type=std_logic lab=acp}
C {lab_pin.sym} -260 -10 0 1 {name=l23 sig_type=std_logic lab=inp}
C {bsource.sym} -780 140 0 0 {name=Bfbn VAR=V FUNC="\{vicm\} + (v(outp) - v(outn))/2"}
C {lab_pin.sym} -780 110 0 1 {name=l24 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -780 170 0 1 {name=l25 sig_type=std_logic lab=vss}
C {ind.sym} -540 140 0 0 {name=Lfbn value=1T}
C {lab_pin.sym} -540 110 0 1 {name=l26 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -540 170 0 1 {name=l27 sig_type=std_logic lab=inn}
C {vsource.sym} -400 140 0 0 {name=Vacn value="dc 0 ac 0.5 180" savecurrent=false}
C {lab_pin.sym} -400 110 0 1 {name=l28 sig_type=std_logic lab=acn}
C {lab_pin.sym} -400 170 0 1 {name=l29 sig_type=std_logic lab=vss}
C {capa.sym} -260 140 0 0 {name=Cinn value=1}
C {lab_pin.sym} -260 110 0 1 {name=l30 sig_type=std_logic lab=acn}
C {lab_pin.sym} -260 170 0 1 {name=l31 sig_type=std_logic lab=inn}
C {bsource.sym} -780 380 0 0 {name=Bcm VAR=V FUNC="v(vbn) + (v(outp) + v(outn))/2 - \{vocm\}"}
C {lab_pin.sym} -780 350 0 1 {name=l32 sig_type=std_logic lab=cmset}
C {lab_pin.sym} -780 410 0 1 {name=l33 sig_type=std_logic lab=vss}
C {ind.sym} -540 380 0 0 {name=Lcm value=1T}
C {lab_pin.sym} -540 350 0 1 {name=l34 sig_type=std_logic lab=cmset}
C {lab_pin.sym} -540 410 0 1 {name=l35 sig_type=std_logic lab=cmc}
C {capa.sym} 320 -40 0 0 {name=Cloadp value=\{cload\}}
C {lab_pin.sym} 320 -70 0 1 {name=l36 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 -10 0 1 {name=l37 sig_type=std_logic lab=vss}
C {capa.sym} 480 -40 0 0 {name=Cloadn value=\{cload\}}
C {lab_pin.sym} 480 -70 0 1 {name=l38 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 -10 0 1 {name=l39 sig_type=std_logic lab=vss}
C {cmfb.sym} 0 400 0 0 {name=xcmfb}
C {lab_pin.sym} -120 320 0 0 {name=l40 sig_type=std_logic lab=outp}
C {lab_pin.sym} -120 340 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} -120 360 0 0 {name=l42 sig_type=std_logic lab=vocm}
C {lab_pin.sym} -120 380 0 0 {name=l43 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -120 400 0 0 {name=l44 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -120 420 0 0 {name=l45 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -120 440 0 0 {name=l46 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -120 460 0 0 {name=l47 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 120 320 0 1 {name=l48 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 0 260 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 520 0 1 {name=l50 sig_type=std_logic lab=vss}
C {vsource.sym} -300 -340 0 0 {name=Vocm value=\{vocm\} savecurrent=false}
C {lab_pin.sym} -300 -370 0 1 {name=l51 sig_type=std_logic lab=vocm}
C {lab_pin.sym} -300 -310 0 1 {name=l52 sig_type=std_logic lab=vss}
C {vsource.sym} -780 620 0 0 {name=Vphi1 value=0 savecurrent=false}
C {lab_pin.sym} -780 590 0 1 {name=l53 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -780 650 0 1 {name=l54 sig_type=std_logic lab=vss}
C {vsource.sym} -620 620 0 0 {name=Vphi1b value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -620 590 0 1 {name=l55 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -620 650 0 1 {name=l56 sig_type=std_logic lab=vss}
C {vsource.sym} -460 620 0 0 {name=Vphi2 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -460 590 0 1 {name=l57 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -460 650 0 1 {name=l58 sig_type=std_logic lab=vss}
C {vsource.sym} -300 620 0 0 {name=Vphi2b value=0 savecurrent=false}
C {lab_pin.sym} -300 590 0 1 {name=l59 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -300 650 0 1 {name=l60 sig_type=std_logic lab=vss}
C {code_shown.sym} 300 120 0 0 {name=measures only_toplevel=true value="
.control
op
let idd_ua = -i(vsupply)*1e6
print idd_ua
ac dec 40 1 10G
let vod_db = db(v(outp) - v(outn))
meas ac gain_db find vod_db at=10
meas ac ugf_hz when vod_db=0 fall=1
let ugf_mhz = ugf_hz/1e6
print ugf_mhz
.endc
"}
