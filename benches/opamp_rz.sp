* opamp_rz: Rz times gm6 at the resting point, from the devices' own small-signal figures
* It reads device internals, so it runs on the schematic only (make mismatch).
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
let rz_gm6 = @m.xota.x2.xm6.msky130_fd_pr__pfet_01v8[gm] / @m.xota.x2.xmz.msky130_fd_pr__pfet_01v8[gds]
print rz_gm6
.endc
.end
