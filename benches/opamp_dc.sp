* opamp_dc: Mz's bias against M6 at the resting point
* The bias and the core are placed here, not through sakbb_opamp, so that the probes
* on the core's inner nets reach its extracted netlist.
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
save v(vdd) v(xota.out1) v(xota.x2.a) v(xota.x2.b) v(xota.x2.g)
op
let vsg6 = v(vdd) - v(xota.out1)
let vsgz = v(xota.x2.a) - v(xota.x2.g)
let mz_vsg_error_mv = 1000 * (vsgz - vsg6)
let mz_vds_mv = 1000 * abs(v(xota.x2.a) - v(xota.x2.b))
let vsg6_mv = 1000 * vsg6
print mz_vsg_error_mv mz_vds_mv vsg6_mv
.endc
.end
