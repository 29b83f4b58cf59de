* sakbb_bias: reference current from res_high_po into an nfet diode

.subckt sakbb_bias vdd vss vbn

* reference resistor, about 24 uA at tt
xr1 vdd vbn vss sky130_fd_pr__res_high_po w=0.69 l=110

* diode at 0.7 uA/um keeps every vbn mirror near weak inversion, so VDsat stays low at ss_cold
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* wire load
cw1 vbn vss 10f

.ends sakbb_bias
