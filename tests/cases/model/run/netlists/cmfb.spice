* cmfb stand-in of ideal capacitors for tests/test_model.py
.subckt cmfb outp outn vocm vbn cmc phi1 phi1b phi2 phi2b vdd vss
Ccp cmc outp 0.2p
Ccn cmc outn 0.2p
Csp outp vss 0.2p
Csn outn vss 0.2p
.ends cmfb
