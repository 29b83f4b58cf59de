* sakbb: Sallen-Key low-pass filter and ADC driver

.subckt sakbb vdd vss in out ena
x1 vdd vss inp out out ena sakbb_opamp
x2 in inp out vss sakbb_sk
.ends sakbb
