* opamp_offset: input offset of sakbb_opamp as a follower
.include $ROOT/circuits/sakbb_opamp.sp

vdd vdd 0 {vdd}
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 {vdd}
rena ena_drv ena 1k

vin src 0 dc 0.95
rsrc src inp 1k
xdut vdd 0 inp out out ena sakbb_opamp
cload out 0 2p

.control
save v(out) v(inp)
op
let vos_mv = 1000*(v(out)-v(inp))
print vos_mv
.endc
.end
