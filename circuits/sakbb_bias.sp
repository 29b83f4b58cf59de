* sakbb_bias: reference current from res_high_po into an nfet diode

.subckt sakbb_bias vdd vss vbn

* reference, about 22 uA at tt, in the eleven straight pieces that the layout draws
* Each piece brings its own contact heads, so the pieces are 9 um rather than 10 um,
* which keeps the current of the single 110 um resistor that they replace.
xr1 vdd r1 vss sky130_fd_pr__res_high_po w=0.69 l=9.0
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.69 l=9.0
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=9.0
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.69 l=9.0
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.69 l=9.0
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.69 l=9.0
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.69 l=9.0
xr8 r7 r8 vss sky130_fd_pr__res_high_po w=0.69 l=9.0
xr9 r8 r9 vss sky130_fd_pr__res_high_po w=0.69 l=9.0
xr10 r9 r10 vss sky130_fd_pr__res_high_po w=0.69 l=9.0
xr11 r10 vbn vss sky130_fd_pr__res_high_po w=0.69 l=9.0

* diode at 0.7 uA/um keeps every vbn mirror near weak inversion, so VDsat stays low at ss_cold
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

.ends sakbb_bias
