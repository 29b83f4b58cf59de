* model follower: input loading and offset of sakbb_opamp as a follower with 2 pF
.include $ROOT/circuits/sakbb_opamp.sp

vdd vdd 0 {vdd}
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 {vdd}
rena ena_drv ena 1k

vin inp 0 dc 0.95 ac 1
xdut vdd 0 inp out out ena sakbb_opamp
cload out 0 2p

.control
save i(vin) v(inp) v(out)
op
let offset_v = v(out)-v(inp)
print offset_v

* admittance near the corner, where the follower bootstraps the pair's Cgs
ac lin 3 1meg 3meg
let i_in = -i(vin)
wrdata follower_input.txt i_in
.endc
.end
