* opamp_currents: branch currents of the core at the resting point
* It reads device internals, so it runs on the schematic only (make rails).
.include $ROOT/circuits/sakbb_bias.sp
.include $ROOT/circuits/sakbb_ota.sp

vdd vdd 0 {vdd}
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 {vdd}
rena ena_drv ena 1k

vin src 0 dc 0.95
rsrc src inp 1k
xbias vdd 0 vbn ena en enb sakbb_bias
xota vdd 0 inp out vbn out en enb sakbb_ota
cload out 0 2p

.control
op
let m5_ua = 1e6 * @m.xota.x1.xm5.msky130_fd_pr__nfet_01v8[id]
let m7_ua = 1e6 * @m.xota.x2.xm7.msky130_fd_pr__nfet_01v8[id]
let m8_ua = 1e6 * @m.xota.x2.xm8.msky130_fd_pr__nfet_01v8[id]
let m6_ua = 1e6 * @m.xota.x2.xm6.msky130_fd_pr__pfet_01v8[id]
let m3_ua = 1e6 * @m.xota.x1.xm3.msky130_fd_pr__pfet_01v8[id]
let m4_ua = 1e6 * @m.xota.x1.xm4.msky130_fd_pr__pfet_01v8[id]
let m9_ua = 1e6 * @m.xota.x2.xm9.msky130_fd_pr__pfet_01v8[id]
let bias_ua = 1e6 * @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let supply_ua = -1e6 * i(vdd)
print m5_ua m7_ua m8_ua m6_ua m3_ua m4_ua m9_ua bias_ua supply_ua
.endc
.end
