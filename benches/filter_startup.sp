* filter_startup: settling of the whole filter from a supply ramp
.include $ROOT/circuits/sakbb_opamp.sp
.include $ROOT/circuits/sakbb.sp

.param ramp=1u
.param tstop={ramp+39u}
.csparam ramp={ramp}
.csparam tstop={tstop}
.csparam tfinal={tstop-10n}

* supply ramp, input held at the common mode
vdd vdd 0 pwl(0 0 {ramp} {vdd})
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 pwl(0 0 {ramp} {vdd})
rena ena_drv ena 1k

vin src 0 dc 0.95
rsrc src in 1k
xdut vdd 0 in out ena sakbb
cload out 0 2p

.control
save v(out)
tran 2n $&tstop 0 2n

* last time the output leaves a 10 mV band about its final value
meas tran final find v(out) at=$&tfinal
let error = abs(v(out) - final)
meas tran last_exit when error=0.01 cross=last
let settle_us = (last_exit - ramp) * 1e6
print settle_us
.endc
.end
