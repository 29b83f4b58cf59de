* opamp_slew: slew rate of sakbb_opamp as a follower
.include $ROOT/circuits/sakbb_opamp.sp

vdd vdd 0 {vdd}
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 {vdd}
rena ena_drv ena 1k

vin src 0 pulse(0.6 1.3 1u 1n 1n 2u 10u)
rsrc src inp 1k
xdut vdd 0 inp out out ena sakbb_opamp
cload out 0 2p

.control
save v(out)
tran 0.1n 5u 0 0.5n

* settled levels ahead of each edge
* The thresholds follow the output's own levels, because at ss_cold the follower tops out
* below 1.3 V.
meas tran low find v(out) at=0.99u
meas tran high find v(out) at=2.99u
let level20 = low+0.2*(high-low)
let level80 = low+0.8*(high-low)

* 20% to 80% of the output step
meas tran rise20 when v(out)=$&level20 rise=1
meas tran rise80 when v(out)=$&level80 rise=1
meas tran fall80 when v(out)=$&level80 fall=1 td=2u
meas tran fall20 when v(out)=$&level20 fall=1 td=2u
let sr_rise_vus = 0.6*(high-low)/(rise80-rise20)/1e6
let sr_fall_vus = 0.6*(high-low)/(fall20-fall80)/1e6
print sr_rise_vus sr_fall_vus

let sr_vus = sr_rise_vus
print sr_vus
let sr_vus = sr_fall_vus
print sr_vus
.endc
.end
