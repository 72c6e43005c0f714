v {xschem version=3.4.7 file_version=1.2
* loop bench of ota and cmfb: phase margin and crossover of the x1 loop
}
G {}
K {}
V {}
S {}
E {}
T {loop bench of ota and cmfb} -820 -560 0 0 0.6 0.6 {}
T {The x1 network of the CDS stage in the amplify phase, with the CMFB clocks static in phi2. csample, cfeed, cload, iref, vicm and vocm are deck parameters set from the specification. A differential probe breaks each OTA output from the network and applies Tian's voltage and current injections in antiphase on the two sides.} -820 -520 0 0 0.3 0.3 {}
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
T {CMFB clocks, static in phi2} -780 -240 0 0 0.4 0.4 {}
C {vsource.sym} -780 -160 0 0 {name=Vphi1 value=0 savecurrent=false}
C {lab_pin.sym} -780 -190 0 1 {name=l9 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -780 -130 0 1 {name=l10 sig_type=std_logic lab=vss}
C {vsource.sym} -620 -160 0 0 {name=Vphi1b value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -620 -190 0 1 {name=l11 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -620 -130 0 1 {name=l12 sig_type=std_logic lab=vss}
C {vsource.sym} -460 -160 0 0 {name=Vphi2 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -460 -190 0 1 {name=l13 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -460 -130 0 1 {name=l14 sig_type=std_logic lab=vss}
C {vsource.sym} -300 -160 0 0 {name=Vphi2b value=0 savecurrent=false}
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
C {lab_pin.sym} -120 320 0 0 {name=l26 sig_type=std_logic lab=loadp}
C {lab_pin.sym} -120 340 0 0 {name=l27 sig_type=std_logic lab=loadn}
C {lab_pin.sym} -120 360 0 0 {name=l28 sig_type=std_logic lab=vocm}
C {lab_pin.sym} -120 380 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -120 400 0 0 {name=l30 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -120 420 0 0 {name=l31 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -120 440 0 0 {name=l32 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -120 460 0 0 {name=l33 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 120 320 0 1 {name=l34 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 0 260 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 520 0 1 {name=l36 sig_type=std_logic lab=vss}
T {differential probe} 300 -160 0 0 0.4 0.4 {}
C {vsource.sym} 340 -60 0 0 {name=Vinjp value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 340 -90 0 1 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 340 -30 0 1 {name=l38 sig_type=std_logic lab=loadp}
C {vsource.sym} 500 -60 0 0 {name=Vinjn value="dc 0 ac 1 180" savecurrent=false}
C {lab_pin.sym} 500 -90 0 1 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 -30 0 1 {name=l40 sig_type=std_logic lab=loadn}
C {isource.sym} 660 -60 0 0 {name=Iinjp value="dc 0 ac 0"}
C {lab_pin.sym} 660 -90 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -30 0 1 {name=l42 sig_type=std_logic lab=loadp}
C {isource.sym} 820 -60 0 0 {name=Iinjn value="dc 0 ac 0 180"}
C {lab_pin.sym} 820 -90 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -30 0 1 {name=l44 sig_type=std_logic lab=loadn}
T {x1 network and loads} 300 100 0 0 0.4 0.4 {}
C {capa.sym} 340 200 0 0 {name=Csp value=\{csample\}}
C {lab_pin.sym} 340 170 0 1 {name=l45 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 230 0 1 {name=l46 sig_type=std_logic lab=bottom}
C {capa.sym} 500 200 0 0 {name=Csn value=\{csample\}}
C {lab_pin.sym} 500 170 0 1 {name=l47 sig_type=std_logic lab=inn}
C {lab_pin.sym} 500 230 0 1 {name=l48 sig_type=std_logic lab=bottom}
C {capa.sym} 660 200 0 0 {name=Cfp value=\{cfeed\}}
C {lab_pin.sym} 660 170 0 1 {name=l49 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 660 230 0 1 {name=l50 sig_type=std_logic lab=inp}
C {capa.sym} 820 200 0 0 {name=Cfn value=\{cfeed\}}
C {lab_pin.sym} 820 170 0 1 {name=l51 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 820 230 0 1 {name=l52 sig_type=std_logic lab=inn}
C {capa.sym} 980 200 0 0 {name=Cloadp value=\{cload\}}
C {lab_pin.sym} 980 170 0 1 {name=l53 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 980 230 0 1 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 1140 200 0 0 {name=Cloadn value=\{cload\}}
C {lab_pin.sym} 1140 170 0 1 {name=l55 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 1140 230 0 1 {name=l56 sig_type=std_logic lab=vss}
T {DC of the summing nodes and joined bottom plates} -820 80 0 0 0.4 0.4 {}
C {bsource.sym} -780 180 0 0 {name=Bfbp VAR=V FUNC="\{vicm\} - (v(outp) - v(outn))/2"}
C {lab_pin.sym} -780 150 0 1 {name=l57 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -780 210 0 1 {name=l58 sig_type=std_logic lab=vss}
C {ind.sym} -620 180 0 0 {name=Lfbp value=1T}
C {lab_pin.sym} -620 150 0 1 {name=l59 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -620 210 0 1 {name=l60 sig_type=std_logic lab=inp}
C {bsource.sym} -460 180 0 0 {name=Bfbn VAR=V FUNC="\{vicm\} + (v(outp) - v(outn))/2"}
C {lab_pin.sym} -460 150 0 1 {name=l61 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -460 210 0 1 {name=l62 sig_type=std_logic lab=vss}
C {ind.sym} -300 180 0 0 {name=Lfbn value=1T}
C {lab_pin.sym} -300 150 0 1 {name=l63 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -300 210 0 1 {name=l64 sig_type=std_logic lab=inn}
C {ind.sym} -780 380 0 0 {name=Lbottom value=1T}
C {lab_pin.sym} -780 350 0 1 {name=l65 sig_type=std_logic lab=bottom}
C {lab_pin.sym} -780 410 0 1 {name=l66 sig_type=std_logic lab=vss}
T {CMFB steady state} -780 520 0 0 0.4 0.4 {}
C {bsource.sym} -780 600 0 0 {name=Bcm VAR=V FUNC="v(vbn) + (v(outp) + v(outn))/2 - \{vocm\}"}
C {lab_pin.sym} -780 570 0 1 {name=l67 sig_type=std_logic lab=cmset}
C {lab_pin.sym} -780 630 0 1 {name=l68 sig_type=std_logic lab=vss}
C {ind.sym} -540 600 0 0 {name=Lcm value=1T}
C {lab_pin.sym} -540 570 0 1 {name=l69 sig_type=std_logic lab=cmset}
C {lab_pin.sym} -540 630 0 1 {name=l70 sig_type=std_logic lab=cmc}
C {code_shown.sym} 300 360 0 0 {name=measures only_toplevel=true value="
.control
* Voltage injection
ac dec 50 1k 10G
set voltage_run = $curplot
let tv = -(v(outp) - v(outn))/(v(loadp) - v(loadn))

* Current injection, 1 A into each side in antiphase
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 50 1k 10G
let ia = i(vinjp) - i(vinjn)
let ti = -ia/(ia + 2)

* Loop gain and margin
let tv = \{$voltage_run\}.tv
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop_gain)
let margin_deg = 180 + 180/pi*cph(loop_gain)
meas ac crossover_hz when loop_db=0 fall=1
meas ac pm_deg find margin_deg at=crossover_hz
let crossover_mhz = crossover_hz/1e6
print crossover_mhz
.endc
"}
