* sakbb_sk: unity-gain Sallen-Key network, Butterworth with C1 = 2*C2

.subckt sakbb_sk in inp out vss

* R near 41.5 kOhm centres the corner at 1.93 MHz on the extracted core, for equal margins at ss_cold and ff_hot
* R1 is 1 kOhm short of R2, because the source impedance completes it
xr1 in mid vss sky130_fd_pr__res_high_po w=0.35 l=39.96
xr2 mid inp vss sky130_fd_pr__res_high_po w=0.35 l=40.94

* C1 = 2*C2 for Butterworth, and C1 stays under 3 pF at cap high
xc1 mid out sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc2 inp vss sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5

* wire load
cw1 mid vss 10f
cw2 inp vss 10f

.ends sakbb_sk
