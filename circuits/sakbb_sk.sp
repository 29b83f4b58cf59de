* sakbb_sk: unity-gain Sallen-Key network, Butterworth with C1 = 2*C2, behind a passive stopband pole

.subckt sakbb_sk in inp out vss

* R1 and R2 in four equal pieces each, as drawn
* R1 is 1 kOhm short of R2, because the source impedance completes it
* Lengths on the generator's 10 nm grid, centred on the corner with the network's wiring resistance
* and the standby gate on inp
* The dummy at each end of either array has both ends on vss, so LVS drops it and it is not listed
xr1a in pole vss sky130_fd_pr__res_high_po w=0.35 l=9.20
xr1b pole r1_1 vss sky130_fd_pr__res_high_po w=0.35 l=9.20
xr1c r1_1 r1_2 vss sky130_fd_pr__res_high_po w=0.35 l=9.20
xr1d r1_2 mid vss sky130_fd_pr__res_high_po w=0.35 l=9.20
xr2a mid r2_1 vss sky130_fd_pr__res_high_po w=0.35 l=9.47
xr2b r2_1 r2_2 vss sky130_fd_pr__res_high_po w=0.35 l=9.47
xr2c r2_2 r2_3 vss sky130_fd_pr__res_high_po w=0.35 l=9.47
xr2d r2_3 inp vss sky130_fd_pr__res_high_po w=0.35 l=9.47

* C1 as two units of C2's plate, so that C1/C2 holds at 2 as drawn
* Top plates on mid, so the bottom plates' substrate capacitance lands on out, which the op-amp drives
xc1a mid out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1b mid out sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Top plate on inp, where every 14 fF to vss moves f3db by 1%
xc2 inp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Stopband pole near 12 MHz with R1's first piece and the source
* A whole plate on a short piece keeps the leak through C1 low, since it falls with the
* pole's time constant and with the rest of R1
xc3 pole vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends sakbb_sk
