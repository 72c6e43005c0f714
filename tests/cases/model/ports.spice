* port capacitances of the compiled model for tests/test_model.py, OSDI stands for its path
.model ota_model ota
Nmodel inp inn outp outn cmc vbn ibias vdd vss ota_model
Vdd vdd 0 1.2
Vss vss 0 0
Iref vdd ibias 10u
Vinp inp 0 dc 0.65 ac 1
Vinn inn 0 0.65
Vcmc cmc 0 dc 0.3 ac 1
Rloadp outp 0 1G
Rloadn outn 0 1G
.control
pre_osdi OSDI
set num_threads=1
op
ac dec 1 1meg 10meg
let inp_ff = -imag(i(vinp))/(2*pi*frequency)*1e15
let cmc_ff = -imag(i(vcmc))/(2*pi*frequency)*1e15
meas ac c_inp_ff find inp_ff at=1meg
meas ac c_cmc_ff find cmc_ff at=1meg
meas ac c_cmc_10_ff find cmc_ff at=10meg
.endc
.end
