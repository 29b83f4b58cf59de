* sakbb: Sallen-Key low-pass filter and ADC driver

.subckt sakbb vdd vss in out
x1 vdd vss inp out out sakbb_opamp
x2 in inp out vss sakbb_sk
.ends sakbb
