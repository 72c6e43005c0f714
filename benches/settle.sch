v {xschem version=3.4.7 file_version=1.2
* settle bench of cds_column: settling of the differential output after phi_a rises, at x1 and at x2
}
G {}
K {}
V {}
S {}
E {}
T {settle bench of cds_column} -820 -620 0 0 0.6 0.6 {}
T {Two readouts of the column stage from an ideal stepped column source, the first at x1 and the second at x2. Each readout lasts 800 ns: reset to 100 ns, signal sample to 200 ns, reset sample to 300 ns and amplify from 306 ns. The two samples differ by 0.5 V at x1 and by 0.25 V at x2, so the differential output steps by 0.5 V in both. cload, iref, vicm and vocm are deck parameters set from the specification.} -820 -580 0 0 0.3 0.3 {}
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
T {column source, 0.5 V apart at x1 and 0.25 V apart at x2} -820 -320 0 0 0.4 0.4 {}
C {vsource.sym} -780 -240 0 0 {name=Vcol value="pwl(0 0.4 202n 0.4 203n 0.9 850n 0.9 851n 0.525 1002n 0.525 1003n 0.775)" savecurrent=false}
C {lab_pin.sym} -780 -270 0 1 {name=l11 sig_type=std_logic lab=col}
C {lab_pin.sym} -780 -210 0 1 {name=l12 sig_type=std_logic lab=vss}
C {vsource.sym} -620 -240 0 0 {name=Vgain2 value="pwl(0 0 810n 0 811n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -620 -270 0 1 {name=l13 sig_type=std_logic lab=gain2}
C {lab_pin.sym} -620 -210 0 1 {name=l14 sig_type=std_logic lab=vss}
C {vsource.sym} -460 -240 0 0 {name=Vgain2b value="pwl(0 \{vdd\} 810n \{vdd\} 811n 0)" savecurrent=false}
C {lab_pin.sym} -460 -270 0 1 {name=l15 sig_type=std_logic lab=gain2b}
C {lab_pin.sym} -460 -210 0 1 {name=l16 sig_type=std_logic lab=vss}
T {clocks of the four phases, period 800 ns} -820 -140 0 0 0.4 0.4 {}
C {vsource.sym} -780 -60 0 0 {name=Vphi_rst value="pulse(\{vdd\} 0 100n 1n 1n 703n 800n)" savecurrent=false}
C {lab_pin.sym} -780 -90 0 1 {name=l17 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} -780 -30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {vsource.sym} -620 -60 0 0 {name=Vphi_rstb value="pulse(0 \{vdd\} 100n 1n 1n 703n 800n)" savecurrent=false}
C {lab_pin.sym} -620 -90 0 1 {name=l19 sig_type=std_logic lab=phi_rstb}
C {lab_pin.sym} -620 -30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {vsource.sym} -460 -60 0 0 {name=Vphi_s value="pulse(0 \{vdd\} 102n 1n 1n 97n 800n)" savecurrent=false}
C {lab_pin.sym} -460 -90 0 1 {name=l21 sig_type=std_logic lab=phi_s}
C {lab_pin.sym} -460 -30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {vsource.sym} -300 -60 0 0 {name=Vphi_sb value="pulse(\{vdd\} 0 102n 1n 1n 97n 800n)" savecurrent=false}
C {lab_pin.sym} -300 -90 0 1 {name=l23 sig_type=std_logic lab=phi_sb}
C {lab_pin.sym} -300 -30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {vsource.sym} -780 60 0 0 {name=Vphi_se value="pulse(\{vdd\} 0 196n 1n 1n 608n 800n)" savecurrent=false}
C {lab_pin.sym} -780 30 0 1 {name=l25 sig_type=std_logic lab=phi_se}
C {lab_pin.sym} -780 90 0 1 {name=l26 sig_type=std_logic lab=vss}
C {vsource.sym} -620 60 0 0 {name=Vphi_seb value="pulse(0 \{vdd\} 196n 1n 1n 608n 800n)" savecurrent=false}
C {lab_pin.sym} -620 30 0 1 {name=l27 sig_type=std_logic lab=phi_seb}
C {lab_pin.sym} -620 90 0 1 {name=l28 sig_type=std_logic lab=vss}
C {vsource.sym} -460 60 0 0 {name=Vphi_r value="pulse(0 \{vdd\} 204n 1n 1n 95n 800n)" savecurrent=false}
C {lab_pin.sym} -460 30 0 1 {name=l29 sig_type=std_logic lab=phi_r}
C {lab_pin.sym} -460 90 0 1 {name=l30 sig_type=std_logic lab=vss}
C {vsource.sym} -300 60 0 0 {name=Vphi_rb value="pulse(\{vdd\} 0 204n 1n 1n 95n 800n)" savecurrent=false}
C {lab_pin.sym} -300 30 0 1 {name=l31 sig_type=std_logic lab=phi_rb}
C {lab_pin.sym} -300 90 0 1 {name=l32 sig_type=std_logic lab=vss}
C {vsource.sym} -780 180 0 0 {name=Vphi_re value="pulse(\{vdd\} 0 296n 1n 1n 508n 800n)" savecurrent=false}
C {lab_pin.sym} -780 150 0 1 {name=l33 sig_type=std_logic lab=phi_re}
C {lab_pin.sym} -780 210 0 1 {name=l34 sig_type=std_logic lab=vss}
C {vsource.sym} -620 180 0 0 {name=Vphi_reb value="pulse(0 \{vdd\} 296n 1n 1n 508n 800n)" savecurrent=false}
C {lab_pin.sym} -620 150 0 1 {name=l35 sig_type=std_logic lab=phi_reb}
C {lab_pin.sym} -620 210 0 1 {name=l36 sig_type=std_logic lab=vss}
C {vsource.sym} -460 180 0 0 {name=Vphi1 value="pulse(\{vdd\} 0 302n 1n 1n 500n 800n)" savecurrent=false}
C {lab_pin.sym} -460 150 0 1 {name=l37 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -460 210 0 1 {name=l38 sig_type=std_logic lab=vss}
C {vsource.sym} -300 180 0 0 {name=Vphi1b value="pulse(0 \{vdd\} 302n 1n 1n 500n 800n)" savecurrent=false}
C {lab_pin.sym} -300 150 0 1 {name=l39 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -300 210 0 1 {name=l40 sig_type=std_logic lab=vss}
C {vsource.sym} -780 300 0 0 {name=Vphi2 value="pulse(0 \{vdd\} 304n 1n 1n 495n 800n)" savecurrent=false}
C {lab_pin.sym} -780 270 0 1 {name=l41 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -780 330 0 1 {name=l42 sig_type=std_logic lab=vss}
C {vsource.sym} -620 300 0 0 {name=Vphi2b value="pulse(\{vdd\} 0 304n 1n 1n 495n 800n)" savecurrent=false}
C {lab_pin.sym} -620 270 0 1 {name=l43 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -620 330 0 1 {name=l44 sig_type=std_logic lab=vss}
C {vsource.sym} -460 300 0 0 {name=Vphi_a value="pulse(0 \{vdd\} 306n 1n 1n 492n 800n)" savecurrent=false}
C {lab_pin.sym} -460 270 0 1 {name=l45 sig_type=std_logic lab=phi_a}
C {lab_pin.sym} -460 330 0 1 {name=l46 sig_type=std_logic lab=vss}
C {vsource.sym} -300 300 0 0 {name=Vphi_ab value="pulse(\{vdd\} 0 306n 1n 1n 492n 800n)" savecurrent=false}
C {lab_pin.sym} -300 270 0 1 {name=l47 sig_type=std_logic lab=phi_ab}
C {lab_pin.sym} -300 330 0 1 {name=l48 sig_type=std_logic lab=vss}
C {cds_column.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 180 -220 0 0 {name=l49 sig_type=std_logic lab=col}
C {lab_pin.sym} 180 -200 0 0 {name=l50 sig_type=std_logic lab=vicm}
C {lab_pin.sym} 180 -180 0 0 {name=l51 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 180 -160 0 0 {name=l52 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 -140 0 0 {name=l53 sig_type=std_logic lab=phi_rst}
C {lab_pin.sym} 180 -120 0 0 {name=l54 sig_type=std_logic lab=phi_rstb}
C {lab_pin.sym} 180 -100 0 0 {name=l55 sig_type=std_logic lab=phi_s}
C {lab_pin.sym} 180 -80 0 0 {name=l56 sig_type=std_logic lab=phi_sb}
C {lab_pin.sym} 180 -60 0 0 {name=l57 sig_type=std_logic lab=phi_r}
C {lab_pin.sym} 180 -40 0 0 {name=l58 sig_type=std_logic lab=phi_rb}
C {lab_pin.sym} 180 -20 0 0 {name=l59 sig_type=std_logic lab=phi_se}
C {lab_pin.sym} 180 0 0 0 {name=l60 sig_type=std_logic lab=phi_seb}
C {lab_pin.sym} 180 20 0 0 {name=l61 sig_type=std_logic lab=phi_re}
C {lab_pin.sym} 180 40 0 0 {name=l62 sig_type=std_logic lab=phi_reb}
C {lab_pin.sym} 180 60 0 0 {name=l63 sig_type=std_logic lab=phi_a}
C {lab_pin.sym} 180 80 0 0 {name=l64 sig_type=std_logic lab=phi_ab}
C {lab_pin.sym} 180 100 0 0 {name=l65 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 180 120 0 0 {name=l66 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 180 140 0 0 {name=l67 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 180 160 0 0 {name=l68 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 180 180 0 0 {name=l69 sig_type=std_logic lab=gain2}
C {lab_pin.sym} 180 200 0 0 {name=l70 sig_type=std_logic lab=gain2b}
C {lab_pin.sym} 180 220 0 0 {name=l71 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 420 -220 0 1 {name=l72 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 -200 0 1 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 -280 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 280 0 1 {name=l75 sig_type=std_logic lab=vss}
T {loads} 600 -340 0 0 0.4 0.4 {}
C {capa.sym} 640 -260 0 0 {name=Cloadp value=\{cload\}}
C {lab_pin.sym} 640 -290 0 1 {name=l76 sig_type=std_logic lab=outp}
C {lab_pin.sym} 640 -230 0 1 {name=l77 sig_type=std_logic lab=vss}
C {capa.sym} 800 -260 0 0 {name=Cloadn value=\{cload\}}
C {lab_pin.sym} 800 -290 0 1 {name=l78 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 -230 0 1 {name=l79 sig_type=std_logic lab=vss}
T {CMFB steady state} -820 420 0 0 0.4 0.4 {}
C {bsource.sym} -780 500 0 0 {name=Bcm VAR=V FUNC="v(xdut.vbn) + (v(outp) + v(outn))/2 - \{vocm\}"}
C {lab_pin.sym} -780 470 0 1 {name=l80 sig_type=std_logic lab=cmset}
C {lab_pin.sym} -780 530 0 1 {name=l81 sig_type=std_logic lab=vss}
C {ind.sym} -540 500 0 0 {name=Lcm value=1T}
C {lab_pin.sym} -540 470 0 1 {name=l82 sig_type=std_logic lab=cmset}
C {lab_pin.sym} -540 530 0 1 {name=l83 sig_type=std_logic lab=cmc}
C {code_shown.sym} 600 -120 0 0 {name=measures only_toplevel=true value="
.control
* Step at most 0.5 ns. On the extracted column at tt it read 53.82 and 69.70 ns against 53.93 and
* 69.75 ns with 0.1 ns steps (2026-12-23) and ran in a quarter of the time.
tran 0.5n 1600n
let vd = v(outp) - v(outn)
let phase = v(phi_a)/v(vdd)

* Start of amplify and the outputs around it
meas tran ta_x1 when phase=0.5 rise=1
meas tran ta_x2 when phase=0.5 rise=2
* Read the held output 1 ns before the edge, which a coarse step cannot blur
let before_x1 = ta_x1 - 1n
let before_x2 = ta_x2 - 1n
meas tran start_x1 find vd at=$&before_x1
meas tran start_x2 find vd at=$&before_x2
meas tran final_x1 avg vd from=770n to=798n
meas tran final_x2 avg vd from=1570n to=1598n
let step_x1_v = abs(final_x1 - start_x1)
let step_x2_v = abs(final_x2 - start_x2)

* Error in units of 0.1 % of the step
let err_x1 = abs(vd - final_x1)/(1e-3*step_x1_v)
let err_x2 = abs(vd - final_x2)/(1e-3*step_x2_v)
meas tran last_x1 when err_x1=1 cross=last from=$&ta_x1 to=798n
meas tran last_x2 when err_x2=1 cross=last from=$&ta_x2 to=1598n
meas tran end_err_x1 find err_x1 at=798n
meas tran end_err_x2 find err_x2 at=1598n
let x1_ns = (last_x1 - ta_x1)*1e9
let x2_ns = (last_x2 - ta_x2)*1e9

* An output still moving at the end of amplify has no settling time
if end_err_x1 >= 1
  echo x1_ns = unsettled
else
  print x1_ns
end
if end_err_x2 >= 1
  echo x2_ns = unsettled
else
  print x2_ns
end
print step_x1_v
print step_x2_v
.endc
"}
