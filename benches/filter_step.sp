* filter_step: step response of the whole filter
.include $ROOT/circuits/sakbb_opamp.sp
.include $ROOT/circuits/sakbb.sp

* The record runs 60 us past the edge, so that a slow tail from the Miller branch's
* pole-zero doublet (55 to 85 kHz) would show before the final value is taken.
.param edge=40u
.param tstop={edge+60u}
.csparam edge={edge}
.csparam tstop={tstop}
.csparam tstart={edge-2u}
.csparam tfinal={tstop-10n}

* supply ramp, then a 100 mV input step once the filter has settled
vdd vdd 0 pwl(0 0 1u {vdd})
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 pwl(0 0 1u {vdd})
rena ena_drv ena 1k

vin src 0 pwl(0 0.9 {edge} 0.9 {edge+1n} 1.0)
rsrc src in 1k
xdut vdd 0 in out ena sakbb
cload out 0 2p

.control
save v(out)
tran 5n $&tstop $&tstart 2n

* levels before the edge and at the end of the record
meas tran initial find v(out) at=$&edge
meas tran final find v(out) at=$&tfinal
meas tran peak max v(out) from=$&edge to=$&tstop
let step_overshoot_pct = 100*(peak-final)/(final-initial)
print step_overshoot_pct

* last exits from bands of 1 mV and 0.1 mV about the final value
let error = abs(v(out)-final)
meas tran exit_1pct when error=1m cross=last from=$&edge
meas tran exit_01pct when error=0.1m cross=last from=$&edge
let settle_1pct_ns = (exit_1pct-edge)*1e9
let settle_01pct_ns = (exit_01pct-edge)*1e9
print settle_1pct_ns settle_01pct_ns

linearize v(out)
wrdata filter_step.txt v(out)
.endc
.end
