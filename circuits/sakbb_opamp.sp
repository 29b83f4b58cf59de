* sakbb_opamp: bias generator and core

.subckt sakbb_opamp vdd vss inp inn out
x1 vdd vss vbn sakbb_bias
x2 vdd vss inp inn vbn out sakbb_ota
.ends sakbb_opamp
