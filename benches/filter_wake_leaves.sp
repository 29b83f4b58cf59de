* filter_wake_leaves: filter_wake with the three leaves placed in the deck, so that Mz's gate
* can be read on the drawn core in signoff/sakbb.toml
.include $ROOT/circuits/sakbb_bias.sp
.include $ROOT/circuits/sakbb_ota.sp
.include $ROOT/circuits/sakbb_sk.sp

* The filter rests in power-down from the supply's ramp until t0, then ena rises
* through a 1 us edge from a driver of 10 kOhm. It counts as awake once out stays within
* 10 mV and Mz's gate g within 30 mV of where they rest, counted from the edge's start.
.param t0=10u
.param tstop={t0+30u}
.csparam t0={t0}
.csparam tstop={tstop}
.csparam trest={tstop-1u}

vdd vdd 0 pwl(0 0 1u {vdd})
vena ena_drv 0 pwl(0 0 {t0} 0 {t0+1u} {vdd})
rena ena_drv ena 10k
vin src 0 dc 0.95
rsrc src in 1k
xbias vdd 0 vbn ena en enb sakbb_bias
xota vdd 0 inp out vbn out en enb sakbb_ota
xsk in inp out 0 sakbb_sk
cload out 0 2p

.control
save v(out) v(xota.x2.g)
tran 2n $&tstop 0 5n

* rest, over the last microsecond
meas tran out_rest avg v(out) from=$&trest to=$&tstop
meas tran g_rest avg v(xota.x2.g) from=$&trest to=$&tstop

* last time after t0 that either leaves its band (zero before t0)
let after = time gt $&t0
let out_error = abs(v(out) - out_rest)
let g_error = abs(v(xota.x2.g) - g_rest)
let out_late = time * after * (out_error gt 0.01)
let g_late = time * after * (g_error gt 0.03)
let wake_out_us = max(vecmax(out_late) - $&t0, 0) * 1e6
let wake_g_us = max(vecmax(g_late) - $&t0, 0) * 1e6
let wake_us = max(wake_out_us, wake_g_us)
let excursion_mv = vecmax(out_error * after) * 1e3
print wake_out_us wake_g_us wake_us excursion_mv
.endc
.end
