v {xschem version=3.4.7 file_version=1.2
* cds bench of cds_column: whole readouts of a 3T pixel at x1 and at x2 from power-up
}
G {}
K {}
V {}
S {}
E {}
T {cds bench of cds_column} -820 -660 0 0 0.6 0.6 {}
T {Readouts of a 3T pixel through the column stage, 10 at x1 and then 4 at x2, each 800 ns long: stage reset to 100 ns, signal sample from 102 to 250 ns, pixel reset from 254 to 300 ns, reset sample from 302 to 450 ns and amplify from 456 ns. The photocurrent flows from 10 to 91 ns, while the stage is in reset, so the column line is still during both samples, and the pixel is held in reset through the first readout. It is 35 nA in odd readouts and 70 nA in even ones, so each gain is read as the slope between the last two readouts at that gain, and an offset of the stage does not enter it. cmc is left open and starts at vocm, the level of an uncharged Cc with the outputs held, so the output common mode settles from power-up over the readouts. cload, iref, vicm and vocm are deck parameters set from the specification.} -820 -620 0 0 0.3 0.3 {}
T {supplies, reference and common modes} -820 -500 0 0 0.4 0.4 {}
C {vsource.sym} -780 -420 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -780 -450 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -390 0 1 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -620 -420 0 0 {name=Vground value=0 savecurrent=false}
C {lab_pin.sym} -620 -450 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 -390 0 1 {name=l4 sig_type=std_logic lab=0}
C {isource.sym} -460 -420 0 0 {name=Iref value=\{iref\}}
C {lab_pin.sym} -460 -450 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -460 -390 0 1 {name=l6 sig_type=std_logic lab=ibias}
C {vsource.sym} -300 -420 0 0 {name=Vicm value=\{vicm\} savecurrent=false}
C {lab_pin.sym} -300 -450 0 1 {name=l7 sig_type=std_logic lab=vicm}
C {lab_pin.sym} -300 -390 0 1 {name=l8 sig_type=std_logic lab=vss}
C {vsource.sym} -140 -420 0 0 {name=Vocm value=\{vocm\} savecurrent=false}
C {lab_pin.sym} -140 -450 0 1 {name=l9 sig_type=std_logic lab=vocm}
C {lab_pin.sym} -140 -390 0 1 {name=l10 sig_type=std_logic lab=vss}
T {x2 from the readout that starts at 8000 ns} -820 -320 0 0 0.4 0.4 {}
C {vsource.sym} -780 -240 0 0 {name=Vgain2 value="pwl(0 0 8010n 0 8011n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -780 -270 0 1 {name=l11 sig_type=std_logic lab=gain2}
C {lab_pin.sym} -780 -210 0 1 {name=l12 sig_type=std_logic lab=vss}
C {vsource.sym} -620 -240 0 0 {name=Vgain2b value="pwl(0 \{vdd\} 8010n \{vdd\} 8011n 0)" savecurrent=false}
C {lab_pin.sym} -620 -270 0 1 {name=l13 sig_type=std_logic lab=gain2b}
C {lab_pin.sym} -620 -210 0 1 {name=l14 sig_type=std_logic lab=vss}
T {clocks of the four phases, period 800 ns} -820 -140 0 0 0.4 0.4 {}
C {vsource.sym} -780 -60 0 0 {name=Vphi_rst value="pulse(\{vdd\} 0 100n 1n 1n 703n 800n)" savecurrent=false}
C {lab_pin.sym} -780 -90 0 1 {name=l15 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} -780 -30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {vsource.sym} -620 -60 0 0 {name=Vphi_rstb value="pulse(0 \{vdd\} 100n 1n 1n 703n 800n)" savecurrent=false}
C {lab_pin.sym} -620 -90 0 1 {name=l17 sig_type=std_logic lab=phi_rstb}
C {lab_pin.sym} -620 -30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {vsource.sym} -460 -60 0 0 {name=Vphi_s value="pulse(0 \{vdd\} 102n 1n 1n 147n 800n)" savecurrent=false}
C {lab_pin.sym} -460 -90 0 1 {name=l19 sig_type=std_logic lab=phi_s}
C {lab_pin.sym} -460 -30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {vsource.sym} -300 -60 0 0 {name=Vphi_sb value="pulse(\{vdd\} 0 102n 1n 1n 147n 800n)" savecurrent=false}
C {lab_pin.sym} -300 -90 0 1 {name=l21 sig_type=std_logic lab=phi_sb}
C {lab_pin.sym} -300 -30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {vsource.sym} -780 60 0 0 {name=Vphi_se value="pulse(\{vdd\} 0 246n 1n 1n 558n 800n)" savecurrent=false}
C {lab_pin.sym} -780 30 0 1 {name=l23 sig_type=std_logic lab=phi_se}
C {lab_pin.sym} -780 90 0 1 {name=l24 sig_type=std_logic lab=vss}
C {vsource.sym} -620 60 0 0 {name=Vphi_seb value="pulse(0 \{vdd\} 246n 1n 1n 558n 800n)" savecurrent=false}
C {lab_pin.sym} -620 30 0 1 {name=l25 sig_type=std_logic lab=phi_seb}
C {lab_pin.sym} -620 90 0 1 {name=l26 sig_type=std_logic lab=vss}
C {vsource.sym} -460 60 0 0 {name=Vphi_r value="pulse(0 \{vdd\} 302n 1n 1n 147n 800n)" savecurrent=false}
C {lab_pin.sym} -460 30 0 1 {name=l27 sig_type=std_logic lab=phi_r}
C {lab_pin.sym} -460 90 0 1 {name=l28 sig_type=std_logic lab=vss}
C {vsource.sym} -300 60 0 0 {name=Vphi_rb value="pulse(\{vdd\} 0 302n 1n 1n 147n 800n)" savecurrent=false}
C {lab_pin.sym} -300 30 0 1 {name=l29 sig_type=std_logic lab=phi_rb}
C {lab_pin.sym} -300 90 0 1 {name=l30 sig_type=std_logic lab=vss}
C {vsource.sym} -780 180 0 0 {name=Vphi_re value="pulse(\{vdd\} 0 446n 1n 1n 358n 800n)" savecurrent=false}
C {lab_pin.sym} -780 150 0 1 {name=l31 sig_type=std_logic lab=phi_re}
C {lab_pin.sym} -780 210 0 1 {name=l32 sig_type=std_logic lab=vss}
C {vsource.sym} -620 180 0 0 {name=Vphi_reb value="pulse(0 \{vdd\} 446n 1n 1n 358n 800n)" savecurrent=false}
C {lab_pin.sym} -620 150 0 1 {name=l33 sig_type=std_logic lab=phi_reb}
C {lab_pin.sym} -620 210 0 1 {name=l34 sig_type=std_logic lab=vss}
C {vsource.sym} -460 180 0 0 {name=Vphi1 value="pulse(\{vdd\} 0 452n 1n 1n 350n 800n)" savecurrent=false}
C {lab_pin.sym} -460 150 0 1 {name=l35 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -460 210 0 1 {name=l36 sig_type=std_logic lab=vss}
C {vsource.sym} -300 180 0 0 {name=Vphi1b value="pulse(0 \{vdd\} 452n 1n 1n 350n 800n)" savecurrent=false}
C {lab_pin.sym} -300 150 0 1 {name=l37 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -300 210 0 1 {name=l38 sig_type=std_logic lab=vss}
C {vsource.sym} -780 300 0 0 {name=Vphi2 value="pulse(0 \{vdd\} 454n 1n 1n 345n 800n)" savecurrent=false}
C {lab_pin.sym} -780 270 0 1 {name=l39 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -780 330 0 1 {name=l40 sig_type=std_logic lab=vss}
C {vsource.sym} -620 300 0 0 {name=Vphi2b value="pulse(\{vdd\} 0 454n 1n 1n 345n 800n)" savecurrent=false}
C {lab_pin.sym} -620 270 0 1 {name=l41 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -620 330 0 1 {name=l42 sig_type=std_logic lab=vss}
C {vsource.sym} -460 300 0 0 {name=Vphi_a value="pulse(0 \{vdd\} 456n 1n 1n 342n 800n)" savecurrent=false}
C {lab_pin.sym} -460 270 0 1 {name=l43 sig_type=std_logic lab=phi_a}
C {lab_pin.sym} -460 330 0 1 {name=l44 sig_type=std_logic lab=vss}
C {vsource.sym} -300 300 0 0 {name=Vphi_ab value="pulse(\{vdd\} 0 456n 1n 1n 342n 800n)" savecurrent=false}
C {lab_pin.sym} -300 270 0 1 {name=l45 sig_type=std_logic lab=phi_ab}
C {lab_pin.sym} -300 330 0 1 {name=l46 sig_type=std_logic lab=vss}
C {cds_column.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 180 -220 0 0 {name=l47 sig_type=std_logic lab=col}
C {lab_pin.sym} 180 -200 0 0 {name=l48 sig_type=std_logic lab=vicm}
C {lab_pin.sym} 180 -180 0 0 {name=l49 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 180 -160 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 -140 0 0 {name=l51 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} 180 -120 0 0 {name=l52 sig_type=std_logic lab=phi_rstb}
C {lab_pin.sym} 180 -100 0 0 {name=l53 sig_type=std_logic lab=phi_s}
C {lab_pin.sym} 180 -80 0 0 {name=l54 sig_type=std_logic lab=phi_sb}
C {lab_pin.sym} 180 -60 0 0 {name=l55 sig_type=std_logic lab=phi_r}
C {lab_pin.sym} 180 -40 0 0 {name=l56 sig_type=std_logic lab=phi_rb}
C {lab_pin.sym} 180 -20 0 0 {name=l57 sig_type=std_logic lab=phi_se}
C {lab_pin.sym} 180 0 0 0 {name=l58 sig_type=std_logic lab=phi_seb}
C {lab_pin.sym} 180 20 0 0 {name=l59 sig_type=std_logic lab=phi_re}
C {lab_pin.sym} 180 40 0 0 {name=l60 sig_type=std_logic lab=phi_reb}
C {lab_pin.sym} 180 60 0 0 {name=l61 sig_type=std_logic lab=phi_a}
C {lab_pin.sym} 180 80 0 0 {name=l62 sig_type=std_logic lab=phi_ab}
C {lab_pin.sym} 180 100 0 0 {name=l63 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 180 120 0 0 {name=l64 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 180 140 0 0 {name=l65 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 180 160 0 0 {name=l66 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 180 180 0 0 {name=l67 sig_type=std_logic lab=gain2}
C {lab_pin.sym} 180 200 0 0 {name=l68 sig_type=std_logic lab=gain2b}
C {lab_pin.sym} 180 220 0 0 {name=l69 sig_type=std_logic lab=cmc}
C {noconn.sym} 180 220 0 0 {name=l_open}
C {lab_pin.sym} 420 -220 0 1 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 -200 0 1 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 -280 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 280 0 1 {name=l73 sig_type=std_logic lab=vss}
T {loads} 600 -340 0 0 0.4 0.4 {}
C {capa.sym} 640 -260 0 0 {name=Cloadp value=\{cload\}}
C {lab_pin.sym} 640 -290 0 1 {name=l74 sig_type=std_logic lab=outp}
C {lab_pin.sym} 640 -230 0 1 {name=l75 sig_type=std_logic lab=vss}
C {capa.sym} 800 -260 0 0 {name=Cloadn value=\{cload\}}
C {lab_pin.sym} 800 -290 0 1 {name=l76 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 -230 0 1 {name=l77 sig_type=std_logic lab=vss}
T {3T pixel on its own supply, so that idd_ua counts the column stage alone} -820 420 0 0 0.4 0.4 {}
C {vsource.sym} -780 500 0 0 {name=Vpixel value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -780 470 0 1 {name=l78 sig_type=std_logic lab=vpix}
C {lab_pin.sym} -780 530 0 1 {name=l79 sig_type=std_logic lab=vss}
C {vsource.sym} -620 500 0 0 {name=Vpixel_reset value="pulse(0 \{vdd\} 300n 1n 1n 752n 800n)" savecurrent=false}
C {lab_pin.sym} -620 470 0 1 {name=l80 sig_type=std_logic lab=pixel_reset}
C {lab_pin.sym} -620 530 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 500 0 0 {name=MRESET l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 530 0 1 {name=l82 sig_type=std_logic lab=photodiode}
C {lab_pin.sym} -460 500 0 0 {name=l83 sig_type=std_logic lab=pixel_reset}
C {lab_pin.sym} -420 470 0 1 {name=l84 sig_type=std_logic lab=vpix}
C {lab_pin.sym} -420 500 0 1 {name=l85 sig_type=std_logic lab=vpix}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 500 0 0 {name=MFOLLOWER l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 470 0 1 {name=l86 sig_type=std_logic lab=vpix}
C {lab_pin.sym} -300 500 0 0 {name=l87 sig_type=std_logic lab=photodiode}
C {lab_pin.sym} -260 530 0 1 {name=l88 sig_type=std_logic lab=follower}
C {lab_pin.sym} -260 500 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 500 0 0 {name=MSELECT l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 470 0 1 {name=l90 sig_type=std_logic lab=follower}
C {lab_pin.sym} -140 500 0 0 {name=l91 sig_type=std_logic lab=vpix}
C {lab_pin.sym} -100 530 0 1 {name=l92 sig_type=std_logic lab=col}
C {lab_pin.sym} -100 500 0 1 {name=l93 sig_type=std_logic lab=vss}
C {capa.sym} 40 500 0 0 {name=Cphotodiode value=10f}
C {lab_pin.sym} 40 470 0 1 {name=l94 sig_type=std_logic lab=photodiode}
C {lab_pin.sym} 40 530 0 1 {name=l95 sig_type=std_logic lab=vss}
C {isource.sym} 200 500 0 0 {name=Iphoto value="pulse(0 35n 10n 1n 1n 80n 800n)"}
C {lab_pin.sym} 200 470 0 1 {name=l96 sig_type=std_logic lab=photodiode}
C {lab_pin.sym} 200 530 0 1 {name=l97 sig_type=std_logic lab=vss}
C {isource.sym} 520 500 0 0 {name=Iphoto_even value="pulse(0 35n 810n 1n 1n 80n 1600n)"}
C {lab_pin.sym} 520 470 0 1 {name=l100 sig_type=std_logic lab=photodiode}
C {lab_pin.sym} 520 530 0 1 {name=l101 sig_type=std_logic lab=vss}
C {isource.sym} 360 500 0 0 {name=Icolumn value=5u}
C {lab_pin.sym} 360 470 0 1 {name=l98 sig_type=std_logic lab=col}
C {lab_pin.sym} 360 530 0 1 {name=l99 sig_type=std_logic lab=vss}
C {code_shown.sym} 600 -120 0 0 {name=measures only_toplevel=true value="
.ic v(cmc)=\{vocm\}
.control
* Step at most 1 ns. On the extracted column at tt a step of 0.5 ns moved no figure by more than 0.2 %
* (2026-12-23), and a transient of 11.2 us at 0.1 ns takes too long there.
tran 1n 11200n
let vd = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2 - v(vocm)
let early_s = v(phi_se)/v(vdd)
let early_r = v(phi_re)/v(vdd)

* Read the column where each side's early clock starts to fall, since the summing-node switch freezes the sample
* there and the edges that follow kick the column line by a few mV
meas tran ts_low_x1 when early_s=0.99 fall=9
meas tran tr_low_x1 when early_r=0.99 fall=9
meas tran ts_x1 when early_s=0.99 fall=10
meas tran tr_x1 when early_r=0.99 fall=10
meas tran ts_low_x2 when early_s=0.99 fall=13
meas tran tr_low_x2 when early_r=0.99 fall=13
meas tran ts_x2 when early_s=0.99 fall=14
meas tran tr_x2 when early_r=0.99 fall=14
meas tran signal_low_x1 find v(col) at=$&ts_low_x1
meas tran reset_low_x1 find v(col) at=$&tr_low_x1
meas tran col_signal_v find v(col) at=$&ts_x1
meas tran col_reset_v find v(col) at=$&tr_x1
meas tran signal_low_x2 find v(col) at=$&ts_low_x2
meas tran reset_low_x2 find v(col) at=$&tr_low_x2
meas tran signal_x2 find v(col) at=$&ts_x2
meas tran reset_x2 find v(col) at=$&tr_x2

* Outputs at the end of amplify of readouts 9, 10, 13 and 14, and supply current over the last readout
meas tran final_low_x1 avg vd from=7170n to=7198n
meas tran final_x1 avg vd from=7970n to=7998n
meas tran final_low_x2 avg vd from=10370n to=10398n
meas tran final_x2 avg vd from=11170n to=11198n
meas tran cm_end avg vcm from=11170n to=11198n
meas tran supply avg i(vsupply) from=10400n to=11200n

* Take each gain as the slope between a readout of 35 nA and one of 70 nA
let input_low_x1 = reset_low_x1 - signal_low_x1
let input_x1 = col_reset_v - col_signal_v
let input_low_x2 = reset_low_x2 - signal_low_x2
let input_x2 = reset_x2 - signal_x2
let step_x1 = input_x1 - input_low_x1
let step_x2 = input_x2 - input_low_x2
let readout_mv = final_x1*1e3
let vocm_drift_mv = abs(cm_end)*1e3
let idd_ua = -supply*1e6

* Two readouts whose inputs lie within 20 mV have no slope to read
if abs(step_x1) < 0.02
  echo gain_x1 = no_signal
else
  let gain_x1 = (final_x1 - final_low_x1)/step_x1
  let offset_x1_mv = (final_x1 - gain_x1*input_x1)*1e3
  print gain_x1
  print offset_x1_mv
end
if abs(step_x2) < 0.02
  echo gain_x2 = no_signal
else
  let gain_x2 = (final_x2 - final_low_x2)/step_x2
  print gain_x2
end
print readout_mv
print vocm_drift_mv
print idd_ua
print col_signal_v
print col_reset_v
.endc
"}
