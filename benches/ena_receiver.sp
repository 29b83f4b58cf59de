* ena_receiver: thresholds, hysteresis, input current and input capacitance of the ena pin
.include $ROOT/circuits/sakbb_bias.sp

.csparam half={vdd/2}
.csparam supply={vdd}

vdd vdd 0 {vdd}
* slow triangle, 10 us up and 10 us down, from the register file's driver
vena ena_drv 0 pwl(0 0 10u {vdd} 20u 0) ac 1
rena ena_drv ena 1k
xdut vdd 0 vbn ena en enb sakbb_bias

* the core's switch gates that en and enb drive, as a lump
cen en 0 30f
cenb enb 0 30f

.control
save v(ena) v(en) i(vena)
tran 5n 20u 0 5n

* ena where en crosses half the supply on the way up and on the way down
meas tran vth_rise_v find v(ena) when v(en)=$&half rise=1
meas tran vth_fall_v find v(ena) when v(en)=$&half fall=1
let hysteresis_mv = (vth_rise_v - vth_fall_v) * 1e3
let vth_rise_pct = vth_rise_v / $&half * 50
let vth_fall_pct = vth_fall_v / $&half * 50

* pull-down current with ena high
let iena = -1e6 * i(vena)
meas tran iena_ua find iena at=10u
print hysteresis_mv vth_rise_pct vth_fall_pct

* input capacitance at the pin, ena held low and high, from Im(Y)/w at 1 MHz
alter vena dc=0
ac lin 1 1meg 1meg
let cin_low_ff = imag(-i(vena)) / (2*pi*1e6) * 1e15
print cin_low_ff
alter vena dc=$&supply
ac lin 1 1meg 1meg
let cin_high_ff = imag(-i(vena)) / (2*pi*1e6) * 1e15
print cin_high_ff
.endc
.end
