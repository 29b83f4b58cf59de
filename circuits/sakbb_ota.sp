* sakbb_ota: the op-amp core, stage 1 into stage 2

.subckt sakbb_ota vdd vss inp inn vbn out en enb
x1 vdd vss inp inn vbn out1 sakbb_stage1
x2 vdd vss out1 vbn out en enb sakbb_stage2

* out to inp with en low, so that C1 holds no charge and out rests at the input's common mode;
* the smallest gate, since its capacitance sits on inp, inside the centred network
xmtn out enb inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp out en inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enb's long line ends on that nfet's gate alone, so it carries the kit's smallest antenna diode
xd1 vss enb sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
.ends sakbb_ota
