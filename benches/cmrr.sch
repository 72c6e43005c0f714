v {xschem version=3.4.7 file_version=1.2
* cmrr bench of ota and cmfb: common-mode rejection at 1 kHz of one mismatch sample
}
G {}
K {}
V {}
S {}
E {}
T {cmrr bench of ota and cmfb} -820 -560 0 0 0.6 0.6 {}
T {Open loop at 1 kHz in the operating point of the ac bench, with cload on each output and the CMFB clocks static in phi2. The inductors close the DC loops and open above a few hertz. A first AC run drives 1 V differential into the inputs, and a second drives 1 V common mode through Vcmac. cmrr_db is the differential gain over the common-mode-to-differential gain, both taken from v(outp) - v(outn) at 1 kHz, in dB. A symmetric circuit converts no common mode, so the common-mode gain is floored at 1e-10 of the differential gain and the figure reads 200 at most. A run whose differential gain at 1 kHz is below 1 prints an error line and no figure. The header brings the mismatch section and seed, so one run is one mismatch sample. cload, iref, vicm and vocm are deck parameters set from the specification.} -820 -520 0 0 0.3 0.3 {}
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
T {input DC feedback and AC stimulus} -820 80 0 0 0.4 0.4 {}
C {bsource.sym} -780 180 0 0 {name=Bfbp VAR=V FUNC="\{vicm\} - (v(outp) - v(outn))/2"}
C {lab_pin.sym} -780 150 0 1 {name=l37 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -780 210 0 1 {name=l38 sig_type=std_logic lab=vss}
C {ind.sym} -620 180 0 0 {name=Lfbp value=1T}
C {lab_pin.sym} -620 150 0 1 {name=l39 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -620 210 0 1 {name=l40 sig_type=std_logic lab=inp}
C {vsource.sym} -460 180 0 0 {name=Vacp value="dc 0 ac 0.5" savecurrent=false}
C {lab_pin.sym} -460 150 0 1 {name=l41 sig_type=std_logic lab=acp}
C {lab_pin.sym} -460 210 0 1 {name=l42 sig_type=std_logic lab=cmac}
C {capa.sym} -300 180 0 0 {name=Cinp value=1}
C {lab_pin.sym} -300 150 0 1 {name=l43 sig_type=std_logic lab=acp}
C {lab_pin.sym} -300 210 0 1 {name=l44 sig_type=std_logic lab=inp}
C {bsource.sym} -780 340 0 0 {name=Bfbn VAR=V FUNC="\{vicm\} + (v(outp) - v(outn))/2"}
C {lab_pin.sym} -780 310 0 1 {name=l45 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -780 370 0 1 {name=l46 sig_type=std_logic lab=vss}
C {ind.sym} -620 340 0 0 {name=Lfbn value=1T}
C {lab_pin.sym} -620 310 0 1 {name=l47 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -620 370 0 1 {name=l48 sig_type=std_logic lab=inn}
C {vsource.sym} -460 340 0 0 {name=Vacn value="dc 0 ac 0.5 180" savecurrent=false}
C {lab_pin.sym} -460 310 0 1 {name=l49 sig_type=std_logic lab=acn}
C {lab_pin.sym} -460 370 0 1 {name=l50 sig_type=std_logic lab=cmac}
C {capa.sym} -300 340 0 0 {name=Cinn value=1}
C {lab_pin.sym} -300 310 0 1 {name=l51 sig_type=std_logic lab=acn}
C {lab_pin.sym} -300 370 0 1 {name=l52 sig_type=std_logic lab=inn}
C {vsource.sym} -460 480 0 0 {name=Vcmac value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} -460 450 0 1 {name=l53 sig_type=std_logic lab=cmac}
C {lab_pin.sym} -460 510 0 1 {name=l54 sig_type=std_logic lab=vss}
T {CMFB steady state} -780 560 0 0 0.4 0.4 {}
C {bsource.sym} -780 640 0 0 {name=Bcm VAR=V FUNC="v(vbn) + (v(outp) + v(outn))/2 - \{vocm\}"}
C {lab_pin.sym} -780 610 0 1 {name=l55 sig_type=std_logic lab=cmset}
C {lab_pin.sym} -780 670 0 1 {name=l56 sig_type=std_logic lab=vss}
C {ind.sym} -620 640 0 0 {name=Lcm value=1T}
C {lab_pin.sym} -620 610 0 1 {name=l57 sig_type=std_logic lab=cmset}
C {lab_pin.sym} -620 670 0 1 {name=l58 sig_type=std_logic lab=cmc}
T {loads} 300 -160 0 0 0.4 0.4 {}
C {capa.sym} 340 -60 0 0 {name=Cloadp value=\{cload\}}
C {lab_pin.sym} 340 -90 0 1 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 340 -30 0 1 {name=l60 sig_type=std_logic lab=vss}
C {capa.sym} 500 -60 0 0 {name=Cloadn value=\{cload\}}
C {lab_pin.sym} 500 -90 0 1 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 -30 0 1 {name=l62 sig_type=std_logic lab=vss}
C {code_shown.sym} 300 120 0 0 {name=measures only_toplevel=true value="
.control
* Differential gain at 1 kHz
ac lin 1 1k 1k
let gain_1k = mag(v(outp) - v(outn))
let gain_1k_db = db(gain_1k)
print gain_1k_db
set differential_run = $curplot

* Common-mode to differential gain at 1 kHz
alter @vacp[acmag] = 0
alter @vacn[acmag] = 0
alter @vcmac[acmag] = 1
ac lin 1 1k 1k
let cm_gain = mag(v(outp) - v(outn))

* Rejection, with the common-mode gain floored
let gain_1k = \{$differential_run\}.gain_1k
if gain_1k < 1
echo Error: the differential gain at 1 kHz is below 1 so cmrr_db is not printed
else
let cm_floor = gain_1k*1e-10
let cm_gain = (cm_gain + cm_floor + abs(cm_gain - cm_floor))/2
let cmrr_db = db(gain_1k/cm_gain)
print cmrr_db
end
.endc
"}
