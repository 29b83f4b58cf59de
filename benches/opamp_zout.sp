* opamp_zout: output impedance of sakbb_opamp, open loop and as a follower
.include $ROOT/circuits/sakbb_opamp.sp

vdd vdd 0 {vdd}
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 {vdd}
rena ena_drv ena 1k

vin src 0 dc 0.95

* open loop, DC feedback only as in opamp_ol
rsrc src inp 1k
xdut vdd 0 inp inn out ena sakbb_opamp
cload out 0 2p
rdc out inn 1g
cdc inn 0 1
iout 0 out dc 0 ac 1

* follower
rfollower src follower_in 1k
xfollower vdd 0 follower_in follower_out follower_out ena sakbb_opamp
cfollower follower_out 0 2p
ifollower 0 follower_out dc 0 ac 1

.control
save v(out) v(follower_out)
ac dec 100 100 10meg

* 1 A injected, so the output voltage reads as impedance
let open = mag(v(out))
let closed = mag(v(follower_out))
meas ac rout_ohm find open at=1k
meas ac zout_200k_ohm find closed at=200k
meas ac zout_2m_ohm find closed at=2meg
.endc
.end
