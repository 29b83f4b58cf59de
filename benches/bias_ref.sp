* bias_ref: reference current and vbn of sakbb_bias after a supply ramp
.include $ROOT/circuits/sakbb_bias.sp

.param tstop=15u
.csparam tstop={tstop}
.csparam tsettle={tstop-1u}

* 100 ns supply edge from 0 V
vdd vdd 0 pwl(0 0 100n {vdd})
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 pwl(0 0 100n {vdd})
rena ena_drv ena 1k

xdut vdd 0 vbn ena en enb sakbb_bias

* the gates that vbn drives in the core: tail, sink and the Mz bias sink
vdrain drain 0 0.9
xm5 drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=180 l=2 nf=18 ad=26.1 as=29.0 pd=185.22 ps=205.8
xm7 drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=360 l=2 nf=24 ad=52.2 as=56.55 pd=366.96 ps=397.54
xm8 drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=30 l=2 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

.control
save v(vbn) i(vdd)
tran 5n $&tstop 0 20n

* settled values over the last microsecond
let iref = -1e6 * i(vdd)
meas tran iref_ua avg iref from=$&tsettle to=$&tstop
meas tran vbn_v avg v(vbn) from=$&tsettle to=$&tstop

* start-up: last time vbn leaves a 1% band about its settled value
let error = abs(v(vbn) - vbn_v)
meas tran last_exit when error=0.01*vbn_v cross=last
let start_us = last_exit * 1e6
print start_us
.endc
.end
