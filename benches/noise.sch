v {xschem version=3.4.7 file_version=1.2
* noise bench of ota and cmfb: input-referred noise and rms output noise of one CDS readout at x1
}
G {}
K {}
V {}
S {}
E {}
T {noise bench of ota and cmfb} -820 -620 0 0 0.6 0.6 {}
T {The OTA and its CMFB in the three configurations of one readout at x1, chosen by phase. In phase 1 the positive side samples. Each summing node is held at vicm, each output at vocm and each bottom plate at the column (vicm here) through a switch, the OTA runs open loop and the CMFB clocks are static in phi1. In phase 2 the negative side samples, with the positive side's switches open. In phase 3 the stage amplifies. The outputs are free, the bottom plates are joined, Cs, Cf and cload form the x1 network and the CMFB is in phi2. Each switch is a resistor of the 10 ns RC budget over the capacitance that it charges, and the join is ideal. cload, csample, cfeed, iref, vicm and vocm are deck parameters set from the specification.} -820 -580 0 0 0.3 0.3 {}
T {cds_uv is the root of the sum of two variances at the differential output, sampling_uv from the two samplings and amplify_uv from phase 3. When a side's switches open, its summing node keeps its charge error (errorp, errorn, referred to the output through cfeed). The positive island (its summing node and bottom plate) also keeps its voltage against outn. In phase 2 that voltage offsets the OTA, which moves the negative side's charge error by transfer times the voltage, so errorp subtracts that share before the variances of the two sides add. transfer is read in phase 2 by charging the island from Iisland at 100 kHz. The sampling runs keep the switches' noise, because the OTA feeds part of it back through Cf. The kT/C of the four samplings alone, 2 k T (csample + cfeed) / cfeed^2 at the simulator's temperature, is printed as ktc_uv for reference. The noise runs span 100 kHz to 10 GHz. Slower noise is common to the instants of a 1 us readout, and noise up to about 1 MHz is still counted in full, which errs high. Each bottom plate is taken to open with its summing node. vn_uv is amplify_uv over the gain at 100 kHz from Vnoise, in series with inp, so it is the OTA's differential input noise over the band of the x1 loop.} -820 -520 0 0 0.3 0.3 {}
T {supplies, reference and common modes} -780 -460 0 0 0.4 0.4 {}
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
C {vsource.sym} -140 -380 0 0 {name=Vicm value=\{vicm\} savecurrent=false}
C {lab_pin.sym} -140 -410 0 1 {name=l9 sig_type=std_logic lab=vicm}
C {lab_pin.sym} -140 -350 0 1 {name=l10 sig_type=std_logic lab=vss}
T {CMFB clocks, phi1 while sampling and phi2 in amplify} -780 -240 0 0 0.4 0.4 {}
C {vsource.sym} -780 -160 0 0 {name=Vphi1 value="\{phase < 3 ? vdd : 0\}" savecurrent=false}
C {lab_pin.sym} -780 -190 0 1 {name=l11 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -780 -130 0 1 {name=l12 sig_type=std_logic lab=vss}
C {vsource.sym} -620 -160 0 0 {name=Vphi1b value="\{phase < 3 ? 0 : vdd\}" savecurrent=false}
C {lab_pin.sym} -620 -190 0 1 {name=l13 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -620 -130 0 1 {name=l14 sig_type=std_logic lab=vss}
C {vsource.sym} -460 -160 0 0 {name=Vphi2 value="\{phase == 3 ? vdd : 0\}" savecurrent=false}
C {lab_pin.sym} -460 -190 0 1 {name=l15 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -460 -130 0 1 {name=l16 sig_type=std_logic lab=vss}
C {vsource.sym} -300 -160 0 0 {name=Vphi2b value="\{phase == 3 ? 0 : vdd\}" savecurrent=false}
C {lab_pin.sym} -300 -190 0 1 {name=l17 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -300 -130 0 1 {name=l18 sig_type=std_logic lab=vss}
C {ota.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -40 0 0 {name=l19 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 -20 0 0 {name=l20 sig_type=std_logic lab=inn}
C {lab_pin.sym} -120 0 0 0 {name=l21 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -120 20 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 -40 0 1 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 -20 0 1 {name=l24 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 0 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 -100 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 80 0 1 {name=l27 sig_type=std_logic lab=vss}
C {cmfb.sym} 0 400 0 0 {name=xcmfb}
C {lab_pin.sym} -120 320 0 0 {name=l28 sig_type=std_logic lab=outp}
C {lab_pin.sym} -120 340 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} -120 360 0 0 {name=l30 sig_type=std_logic lab=vocm}
C {lab_pin.sym} -120 380 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -120 400 0 0 {name=l32 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -120 420 0 0 {name=l33 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -120 440 0 0 {name=l34 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -120 460 0 0 {name=l35 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 120 320 0 1 {name=l36 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 0 260 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 520 0 1 {name=l38 sig_type=std_logic lab=vss}
T {noise input in series with inp, and the charge of the positive island} 300 -160 0 0 0.4 0.4 {}
C {vsource.sym} 340 -60 0 0 {name=Vnoise value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 340 -90 0 1 {name=l39 sig_type=std_logic lab=sump}
C {lab_pin.sym} 340 -30 0 1 {name=l40 sig_type=std_logic lab=inp}
C {isource.sym} 500 -60 0 0 {name=Iisland value="dc 0 ac 0"}
C {lab_pin.sym} 500 -90 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -30 0 1 {name=l42 sig_type=std_logic lab=sump}
T {x1 network and loads} 300 100 0 0 0.4 0.4 {}
C {capa.sym} 340 200 0 0 {name=Csp value=\{csample\}}
C {lab_pin.sym} 340 170 0 1 {name=l43 sig_type=std_logic lab=sump}
C {lab_pin.sym} 340 230 0 1 {name=l44 sig_type=std_logic lab=bp}
C {capa.sym} 500 200 0 0 {name=Csn value=\{csample\}}
C {lab_pin.sym} 500 170 0 1 {name=l45 sig_type=std_logic lab=inn}
C {lab_pin.sym} 500 230 0 1 {name=l46 sig_type=std_logic lab=bn}
C {capa.sym} 660 200 0 0 {name=Cfp value=\{cfeed\}}
C {lab_pin.sym} 660 170 0 1 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 660 230 0 1 {name=l48 sig_type=std_logic lab=sump}
C {capa.sym} 820 200 0 0 {name=Cfn value=\{cfeed\}}
C {lab_pin.sym} 820 170 0 1 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 230 0 1 {name=l50 sig_type=std_logic lab=inn}
C {capa.sym} 980 200 0 0 {name=Cloadp value=\{cload\}}
C {lab_pin.sym} 980 170 0 1 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 230 0 1 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 1140 200 0 0 {name=Cloadn value=\{cload\}}
C {lab_pin.sym} 1140 170 0 1 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1140 230 0 1 {name=l54 sig_type=std_logic lab=vss}
T {switches, each closed in the phases that hold its node} 300 300 0 0 0.4 0.4 {}
C {res.sym} 340 400 0 0 {name=Rsump value="\{phase == 1 ? switch_rc/(csample + cfeed) : 1e12\}"}
C {lab_pin.sym} 340 370 0 1 {name=l55 sig_type=std_logic lab=sump}
C {lab_pin.sym} 340 430 0 1 {name=l56 sig_type=std_logic lab=vicm}
C {res.sym} 500 400 0 0 {name=Rsumn value="\{phase < 3 ? switch_rc/(csample + cfeed) : 1e12\}"}
C {lab_pin.sym} 500 370 0 1 {name=l57 sig_type=std_logic lab=inn}
C {lab_pin.sym} 500 430 0 1 {name=l58 sig_type=std_logic lab=vicm}
C {res.sym} 660 400 0 0 {name=Routp value="\{phase < 3 ? switch_rc/(cload + cfeed) : 1e12\}"}
C {lab_pin.sym} 660 370 0 1 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 660 430 0 1 {name=l60 sig_type=std_logic lab=vocm}
C {res.sym} 820 400 0 0 {name=Routn value="\{phase < 3 ? switch_rc/(cload + cfeed) : 1e12\}"}
C {lab_pin.sym} 820 370 0 1 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 430 0 1 {name=l62 sig_type=std_logic lab=vocm}
C {res.sym} 980 400 0 0 {name=Rbp value="\{phase == 1 ? switch_rc/csample : 1e12\}"}
C {lab_pin.sym} 980 370 0 1 {name=l63 sig_type=std_logic lab=bp}
C {lab_pin.sym} 980 430 0 1 {name=l64 sig_type=std_logic lab=vicm}
C {res.sym} 1140 400 0 0 {name=Rbn value="\{phase < 3 ? switch_rc/csample : 1e12\}"}
C {lab_pin.sym} 1140 370 0 1 {name=l65 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1140 430 0 1 {name=l66 sig_type=std_logic lab=vicm}
C {res.sym} 1300 400 0 0 {name=Rjoin value="\{phase == 3 ? 1 : 1e12\} noisy=0"}
C {lab_pin.sym} 1300 370 0 1 {name=l67 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1300 430 0 1 {name=l68 sig_type=std_logic lab=bn}
T {DC of the summing nodes and bottom plates} -820 80 0 0 0.4 0.4 {}
C {bsource.sym} -780 180 0 0 {name=Bfbp VAR=V FUNC="\{vicm\} - (v(outp) - v(outn))/2"}
C {lab_pin.sym} -780 150 0 1 {name=l69 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -780 210 0 1 {name=l70 sig_type=std_logic lab=vss}
C {ind.sym} -620 180 0 0 {name=Lfbp value=1T}
C {lab_pin.sym} -620 150 0 1 {name=l71 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -620 210 0 1 {name=l72 sig_type=std_logic lab=sump}
C {bsource.sym} -460 180 0 0 {name=Bfbn VAR=V FUNC="\{vicm\} + (v(outp) - v(outn))/2"}
C {lab_pin.sym} -460 150 0 1 {name=l73 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -460 210 0 1 {name=l74 sig_type=std_logic lab=vss}
C {ind.sym} -300 180 0 0 {name=Lfbn value=1T}
C {lab_pin.sym} -300 150 0 1 {name=l75 sig_type=std_logic lab=fbn}
C {lab_pin.sym} -300 210 0 1 {name=l76 sig_type=std_logic lab=inn}
C {ind.sym} -780 380 0 0 {name=Lbp value=1T}
C {lab_pin.sym} -780 350 0 1 {name=l77 sig_type=std_logic lab=bp}
C {lab_pin.sym} -780 410 0 1 {name=l78 sig_type=std_logic lab=vicm}
C {ind.sym} -620 380 0 0 {name=Lbn value=1T}
C {lab_pin.sym} -620 350 0 1 {name=l79 sig_type=std_logic lab=bn}
C {lab_pin.sym} -620 410 0 1 {name=l80 sig_type=std_logic lab=vicm}
T {CMFB steady state} -780 520 0 0 0.4 0.4 {}
C {bsource.sym} -780 600 0 0 {name=Bcm VAR=V FUNC="v(vbn) + (v(outp) + v(outn))/2 - \{vocm\}"}
C {lab_pin.sym} -780 570 0 1 {name=l81 sig_type=std_logic lab=cmset}
C {lab_pin.sym} -780 630 0 1 {name=l82 sig_type=std_logic lab=vss}
C {ind.sym} -540 600 0 0 {name=Lcm value=1T}
C {lab_pin.sym} -540 570 0 1 {name=l83 sig_type=std_logic lab=cmset}
C {lab_pin.sym} -540 630 0 1 {name=l84 sig_type=std_logic lab=cmc}
T {sampled quantities} 300 520 0 0 0.4 0.4 {}
C {bsource.sym} 340 600 0 0 {name=Bktc VAR=V FUNC="sqrt(2*1.380649e-23*(temper + 273.15)*(\{csample\} + \{cfeed\}))/\{cfeed\}"}
C {lab_pin.sym} 340 570 0 1 {name=l85 sig_type=std_logic lab=ktc}
C {lab_pin.sym} 340 630 0 1 {name=l86 sig_type=std_logic lab=vss}
C {bsource.sym} 660 600 0 0 {name=Berrorp VAR=V FUNC="(\{csample\}*(v(sump) - v(bp)) + \{cfeed\}*(v(sump) - v(outn)))/\{cfeed\} - \{transfer\}*(v(sump) - v(outn))"}
C {lab_pin.sym} 660 570 0 1 {name=l87 sig_type=std_logic lab=errorp}
C {lab_pin.sym} 660 630 0 1 {name=l88 sig_type=std_logic lab=vss}
C {bsource.sym} 980 600 0 0 {name=Berrorn VAR=V FUNC="(\{csample\}*(v(inn) - v(bn)) + \{cfeed\}*(v(inn) - v(outp)))/\{cfeed\}"}
C {lab_pin.sym} 980 570 0 1 {name=l89 sig_type=std_logic lab=errorn}
C {lab_pin.sym} 980 630 0 1 {name=l90 sig_type=std_logic lab=vss}
C {code_shown.sym} 300 760 0 0 {name=measures only_toplevel=true value="
.param phase=1 switch_rc=10n transfer=0
.control
* kT/C of the four samplings at the run's temperature
op
let ktc_uv = 1e6*v(ktc)
set sampling_op = $curplot

* Negative side sampling, the positive side open
alterparam phase=2
reset
noise v(errorn) vnoise dec 50 100k 10G
set negative_run = $curplot

* Negative side's charge error per volt on the positive island
alter @vnoise[acmag] = 0
alter @iisland[acmag] = 1
ac lin 1 100k 100k
let island_transfer = real(v(errorn)/(v(sump) - v(outn)))

* Positive side sampling, less the negative side's share
alterparam phase=1
alterparam transfer = $&island_transfer
reset
noise v(errorp) vnoise dec 50 100k 10G
set positive_run = $curplot

* Amplify, and the gain that refers it to the input
alterparam phase=3
reset
noise v(outp,outn) vnoise dec 50 100k 10G
set amplify_run = $curplot
ac lin 1 100k 100k
let noise_gain = mag(v(outp) - v(outn))

* Sum of the variances
let ktc_uv = \{$sampling_op\}.ktc_uv
let sampling_uv = 1e6*sqrt(\{$positive_run\}.onoise_total^2 + \{$negative_run\}.onoise_total^2)
let amplify_uv = 1e6*\{$amplify_run\}.onoise_total
let cds_uv = sqrt(sampling_uv^2 + amplify_uv^2)
let vn_uv = amplify_uv/noise_gain
print ktc_uv
print sampling_uv
print amplify_uv
print vn_uv
print cds_uv
.endc
"}
