* sakbb_ota: the op-amp core, stage 1 into stage 2

.subckt sakbb_ota vdd vss inp inn vbn out
x1 vdd vss inp inn vbn out1 sakbb_stage1
x2 vdd vss out1 vbn out sakbb_stage2
.ends sakbb_ota
