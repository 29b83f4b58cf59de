* sakbb_opamp: bias generator and core

.subckt sakbb_opamp vdd vss inp inn out ena
x1 vdd vss vbn ena en enb sakbb_bias
x2 vdd vss inp inn vbn out en enb sakbb_ota
.ends sakbb_opamp
