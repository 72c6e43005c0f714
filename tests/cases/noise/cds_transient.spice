* Readouts of the CDS stage at x1 around the linear stand-in, with trnoise sources for its noise
* Written by hand. The stage is that of the noise bench: ideal switches of the bench's resistances, each with a
* trnoise source in series sized from its own density, and the stand-in's two noises at its ports, the input noise
* in series with inp and the common-mode current through 1 S into each output. The header sets the amplitudes, the
* step, the stand-in, the switch resistances, csample, cfeed and cload.
* One readout takes 400 ns. Every switch holds its node from 0 ns, the positive side's summing node and bottom plate
* open at 150 ns, the negative side's at 250 ns and the outputs at 300 ns, the bottom plates are joined from 301 ns
* to 398 ns, and the output is read at 395 ns. Every edge sits 13 ps off the 0.2 ns noise grid.
Vsupply vdd 0 1.2
Vground vss 0 0
Vicm vicm 0 0.65
Vocm vocm 0 0.6
Vcol col 0 0.65
Vcmc cmc 0 0.5
xdut inp inn outp outn cmc vbn ibias vdd vss ota

* Stand-in noise
Vninput sump inp dc 0 trnoise({na_input} {step} 0 0)
Vncommon common 0 dc 0 trnoise({na_common} {step} 0 0)
Gcommonp vss outp common 0 1
Gcommonn vss outn common 0 1

* x1 network and loads
Csp sump bp {csample}
Csn inn bn {csample}
Cfp outn sump {cfeed}
Cfn outp inn {cfeed}
Cloadp outp vss {cload}
Cloadn outn vss {cload}

* Switches and their noise
Vnsump sump xsump dc 0 trnoise({na_sum} {step} 0 0)
Ssump xsump vicm positive 0 sum
Vnbp bp xbp dc 0 trnoise({na_bottom} {step} 0 0)
Sbp xbp col positive 0 bottom
Vnsumn inn xsumn dc 0 trnoise({na_sum} {step} 0 0)
Ssumn xsumn vicm negative 0 sum
Vnbn bn xbn dc 0 trnoise({na_bottom} {step} 0 0)
Sbn xbn col negative 0 bottom
Vnoutp outp xoutp dc 0 trnoise({na_out} {step} 0 0)
Soutp xoutp vocm output 0 out
Vnoutn outn xoutn dc 0 trnoise({na_out} {step} 0 0)
Soutn xoutn vocm output 0 out
Sjoin bp bn join 0 join
.model sum sw vt=0.5 vh=0 ron={rsum} roff=1e12
.model bottom sw vt=0.5 vh=0 ron={rbottom} roff=1e12
.model out sw vt=0.5 vh=0 ron={rout} roff=1e12
.model join sw vt=0.5 vh=0 ron=1 roff=1e12

* Clocks, high while a switch is closed
Vpositive positive 0 pulse(1 0 150.013n 1n 1n 249n 400n)
Vnegative negative 0 pulse(1 0 250.013n 1n 1n 149n 400n)
Voutput output 0 pulse(1 0 300.013n 1n 1n 99n 400n)
Vjoin join 0 pulse(0 1 301.013n 1n 1n 96n 400n)

* Keep only the outputs at the read instants. A single run past about 160 us slowed ngspice-45 more than tenfold
* with interp, so the readouts come in eight runs of 252, of which interp keeps the last 250.
.option interp
.control
save outp outn
set appendwrite
let chunk = 0
while chunk < 8
tran 400n 100.795u 795n 0.2n
let vod = v(outp) - v(outn)
wrdata readouts.txt vod
let chunk = chunk + 1
end
.endc
.end
