* sakbb_bias: reference current from res_high_po into an nfet diode, and the ena receiver

.subckt sakbb_bias vdd vss vbn ena en enb

* ena receiver: the pin meets this cell first, and en and enb go on to the core,
* so that every switch of sakbb changes state together on a slow edge
* Every device here that holds off the supply with ena low is at L of 0.26 um or more
* (pfet_01v8 leaks 57 nA/um at 0.15 um at ff_hot, about 1.4 pA/um at 0.26 um)

* antenna diode at the pin, the kit's smallest pw2nd (anode on the p-well first), reverse-biased at any ena over vss
xd1 vss ena sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8

* weak pull-down, four long nfets in series with their gates on vdd: a floating ena reads low
* a few uA from the ena driver when high, none from vdd
xmw1 ena vdd w1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw2 w1 vdd w2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw3 w2 vdd w3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw4 w3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Schmitt trigger, output enb: the stacks set the thresholds (53 and 41 % of vdd at tt), and the
* long feedback pair (mp3, mn3) keeps the falling one over 30 % of vdd at ss_cold
xmp1 sp ena vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.26 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 enb ena sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.26 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 sp enb vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn1 sn ena vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.26 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 enb ena sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.26 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3 sn enb vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inverter to en, sized to drive the gates of the core's switches across the macro
xmp4 en enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.26 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4 en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference switch: opens the resistor's branch with ena low; 40 um keeps its on-resistance
* near 0.1% of the reference's 50 kOhm at ss_cold
xmr rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.26 nf=4 ad=5.8 as=6.96 pd=44.32 ps=53.16

* reference, about 22 uA at tt, in the eleven straight pieces that the layout draws
* Each piece brings its own contact heads, so the pieces are 9 um rather than 10 um,
* which keeps the current of the single 110 um resistor that they replace.
xr1 rtop r1 vss sky130_fd_pr__res_high_po w=0.69 l=9.0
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

* vbn to vss with ena low, so that the tail and every sink in the core are off; the smallest
* width, and L of 0.5 um keeps its leakage off vbn in operation
xmd vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sakbb_bias
