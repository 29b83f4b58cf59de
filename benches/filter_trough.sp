* filter_trough: load-step recovery at the trough of the 0.3 Vpp tone
.include $ROOT/circuits/sakbb_bias.sp
.include $ROOT/circuits/sakbb_ota.sp
.include $ROOT/circuits/sakbb_sk.sp

.param kick=20u

vdd vdd 0 {vdd}
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 {vdd}
rena ena_drv ena 1k

vin src 0 dc 0.95 sin(0.95 0.15 200k 0 0 0)
rsrc src in 1k
* sakbb from its blocks, so that the probes on node a and Mz's gate reach the extracted core
xbias vdd 0 vbn ena en enb sakbb_bias
xota vdd 0 inp out vbn out en enb sakbb_ota
xsk in inp out 0 sakbb_sk
cload out 0 2p

* 20 uA load step at the trough (t = 33.75 us), 1 ns edges
istep out 0 pwl(0 0 33.75u 0 33.751u {kick} 34.5u {kick} 34.501u 0)

* time points over the kick
* ngspice holds one maximum step for the whole run. The tone settles at 10 ns steps, and the
* corners of this idle pulse force a time point every 0.25 ns from 33.74 us to 33.912 us, in
* both runs.
vgrid grid 0 pulse(0 1 33.74u 0.25n 0.25n 0.25n 1n 172)
rgrid grid 0 1k

.control
save v(out) v(xota.x2.a) v(xota.x2.g)
tran 0.1n 34u 30u 10n
linearize v(out)
set kicked_plot = $curplot
let kicked = v(out)

* same run without the step, so the tone can be subtracted
alterparam kick=0
reset
tran 0.1n 34u 30u 10n
let vsgz = v(xota.x2.a) - v(xota.x2.g)
meas tran vsgz_rest find vsgz at=32.5u
meas tran vsgz_trough min vsgz from=30u to=34u
let vsgz_drop_mv = 1000 * (vsgz_rest - vsgz_trough)
print vsgz_drop_mv
linearize v(out)
let response = {$kicked_plot}.kicked - v(out)
meas tran kick_peak min response from=33.75u to=33.77u
meas tran tail_max max response from=33.77u to=33.9u
meas tran tail_min min response from=33.77u to=33.9u
let trough_ring_pct = 100 * (tail_max - tail_min) / abs(kick_peak)
print trough_ring_pct
.endc
.end
