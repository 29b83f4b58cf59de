* sakbb_stage1: nfet_01v8_lvt pair with a degenerated pfet_01v8 mirror load

.subckt sakbb_stage1 vdd vss inp inn vbn out1

* tail, 6x the reference diode
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=180 l=2 nf=18 ad=26.1 as=29.0 pd=185.22 ps=205.8

* input pair, two units a side for the common-centroid array
* W*L of 40 um2 a side, about 0.9 mV of VT sigma for each device
xm1a out1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm1b out1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm2a d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm2b d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* mirror load, short and wide for headroom at ss_cold, L of 0.3 um for gain
xm3 d2 d2 s3 vdd sky130_fd_pr__pfet_01v8 w=360 l=0.3 nf=24 ad=52.2 as=56.55 pd=366.96 ps=397.54
xm4 out1 d2 s4 vdd sky130_fd_pr__pfet_01v8 w=360 l=0.3 nf=24 ad=52.2 as=56.55 pd=366.96 ps=397.54

* degeneration, about 50 mV drop at tt, 1.41 um wide for matching
xr3 vdd s3 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr4 vdd s4 vss sky130_fd_pr__res_high_po w=1.41 l=2

.ends sakbb_stage1
