* filter_overload: recovery from an input held at either rail
.include $ROOT/circuits/sakbb_opamp.sp
.include $ROOT/circuits/sakbb.sp

* Each hold lasts 5 us and is followed by 10 us of recovery, whose last point is the final value.
.param cm=0.95
.param edge=10n
.param hold=5u
.param recovery=10u
.param low_start=1u
.param low_end={low_start+hold}
.param high_start={low_end+recovery}
.param high_end={high_start+hold}
.param tstop={high_end+recovery}
.csparam low_end={low_end}
.csparam high_start={high_start}
.csparam high_end={high_end}
.csparam tstop={tstop}

* supply settled from the operating point, input at 0 V for 5 us, then at vdd for 5 us
vdd vdd 0 dc {vdd}
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 dc {vdd}
rena ena_drv ena 1k

vin src 0 pwl(0 {cm}
+ {low_start} {cm} {low_start+edge} 0 {low_end} 0 {low_end+edge} {cm}
+ {high_start} {cm} {high_start+edge} {vdd} {high_end} {vdd} {high_end+edge} {cm})
rsrc src in 1k
xdut vdd 0 in out ena sakbb
cload out 0 2p

* The 0.1 mV band is a ten-thousandth of the output, so reltol is a hundredfold tighter than the default.
.options reltol=1e-5 vntol=1e-7

.control
save v(out)

* At tt the recovery from the high hold rings near 130 MHz for about 0.4 us. A step of 2 ns
* or more misses part of that burst and 5 ns misses it whole. Its deepest trough still moves
* by about 15 mV with the step and tolerances, while the settle times hold to 10 ns.
tran 1n $&tstop 0 1n

* final values at the end of each recovery
meas tran low_final find v(out) at=$&high_start
meas tran high_final find v(out) at=$&tstop

* overshoot past the final value, upward after the low hold and downward after the high hold
meas tran low_peak max v(out) from=$&low_end to=$&high_start
meas tran high_trough min v(out) from=$&high_end to=$&tstop
let overload_low_overshoot_mv = (low_peak-low_final)*1e3
let overload_high_overshoot_mv = (high_final-high_trough)*1e3
print overload_low_overshoot_mv overload_high_overshoot_mv

* last sample outside 0.1 mV of the final value in each recovery
let low_window = (time gt $&low_end) and (time le $&high_start)
let high_window = (time gt $&high_end) and (time le $&tstop)
let low_outside = low_window * (abs(v(out)-low_final) gt 0.1m) * time
let high_outside = high_window * (abs(v(out)-high_final) gt 0.1m) * time
let overload_low_settle_us = (vecmax(low_outside)-$&low_end)*1e6
let overload_high_settle_us = (vecmax(high_outside)-$&high_end)*1e6
print overload_low_settle_us overload_high_settle_us
.endc
.end
