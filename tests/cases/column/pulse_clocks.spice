* Pulse clocks of the column stage: leads of 2.5 ns on the early clocks and 2.01 ns on their complements
.param vdd=1.2
vphi_s phi_s 0 pulse(0 {vdd} 95n 0.1n 0.1n 205n 1u)
vphi_sb phi_sb 0 pulse({vdd} 0 95n 0.1n 0.1n 205n 1u)
vphi_se phi_se 0 pulse(0 {vdd} 95n 0.1n 0.1n 202.5n 1u)
vphi_seb phi_seb 0 pulse({vdd} 0 95n 0.1n 0.1n 202.99n 1u)
vphi_r phi_r 0 pulse(0 1.2 400n 0.1n 0.1n 200n 1u)
vphi_rb phi_rb 0 pulse(1.2 0 400n 0.1n 0.1n 200n 1u)
vphi_re phi_re 0 pulse(0 1.2 400n 0.1n 0.1n 197.5n 1u)
vphi_reb phi_reb 0 pulse(1.2 0 400n 0.1n 0.1n 197.99n 1u)
.tran 0.1n 3u
.end
