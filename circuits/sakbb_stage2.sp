* sakbb_stage2: pfet_01v8 common-source stage with a tracking nulling device in a split Miller branch

.subckt sakbb_stage2 vdd vss out1 vbn out

* output device, wide and at L of 0.26 um so that out1 leaves the pair its headroom at ss_cold
xm6 out out1 vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.26 nf=24 ad=52.2 as=56.55 pd=366.96 ps=397.54

* sink, 12x the reference diode, about 290 uA so that gm6 puts the output pole near 300 MHz
xm7 out vbn vss vss sky130_fd_pr__nfet_01v8 w=360 l=2 nf=24 ad=52.2 as=56.55 pd=366.96 ps=397.54

* Mz gate bias: a diode at M6's current density, source and well on vdd
* M8 is drawn inside M7's row and M9 with a finger on either side of Mz, all in 15 um fingers,
* because Rz*gm6 follows the M8:M7 ratio and the VT of M9 against Mz
xm8 x vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xm9 x x vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.26 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* g filters the diode's noise, Rg*Cg near 1.4 us
* Cg returns to vss, so g rises after a at power-up and Mz conducts from the start
xrg x g vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcg g vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* split Miller branch, 1.9 pF in series for a 100 MHz crossover
* Ca is twice Cb so that a and b move by only a third of out
xca out1 a sky130_fd_pr__cap_mim_m3_1 w=53.3 l=53.3
xcb b out sky130_fd_pr__cap_mim_m3_1 w=37.4 l=37.4

* Rb holds the channel of Mz at vdd, Rb*(Ca+Cb) near 0.4 us for start-up
xrb vdd a vss sky130_fd_pr__res_high_po w=0.35 l=46

* nulling device in deep triode, Rz tracks 1/gm6
* 75 um sets Rz near 5/gm6, for 71 to 80 degrees of phase margin over the corners
xmz a g b vdd sky130_fd_pr__pfet_01v8 w=75 l=0.26 nf=5 ad=13.05 as=13.05 pd=46.74 ps=46.74

.ends sakbb_stage2
