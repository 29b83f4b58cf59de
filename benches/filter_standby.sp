* filter_standby: supply current of the whole filter with ena low, and with ena left floating
.include $ROOT/circuits/sakbb_opamp.sp
.include $ROOT/circuits/sakbb.sp

* Two filters on their own supplies: one with ena driven low, one whose ena driver lets go
* after the filter has run, with 1 pF of the chip's wiring on the pin, so that only the
* receiver's pull-down can take it low.
.param trelease=5u
.param tstop=60u
.csparam tfrom={tstop-10u}
.csparam tstop={tstop}

vlow vdd_low 0 dc {vdd} pwl(0 0 1u {vdd})
vfloat vdd_float 0 pwl(0 0 1u {vdd})
vin src 0 dc 0.95

* ena low through the register file's driver, 1 kOhm out
vena_low ena_low_drv 0 dc 0 ac 1
rena_low ena_low_drv ena_low 1k
rsrc_low src in_low 1k
xlow vdd_low 0 in_low out_low ena_low sakbb
cload_low out_low 0 2p

* ena high through the driver until trelease, then the driver's output is off
vena_float ena_float_drv 0 pwl(0 0 1u {vdd})
vopen open 0 pwl(0 1 {trelease} 1 {trelease+10n} 0)
sopen ena_float_drv ena_float open 0 driver
.model driver sw vt=0.5 vh=0 ron=1k roff=1e15
cwire ena_float 0 1p
rsrc_float src in_float 1k
xfloat vdd_float 0 in_float out_float ena_float sakbb
cload_float out_float 0 2p

.control
save i(vlow) i(vfloat) i(vena_low) v(ena_float) v(out_low) v(out_float)
tran 20n $&tstop 0 50n

* settled standby current over the last 10 us, in uA
let idd_low = -1e6 * i(vlow)
let idd_float = -1e6 * i(vfloat)
meas tran standby_low_ua avg idd_low from=$&tfrom to=$&tstop
meas tran standby_float_ua avg idd_float from=$&tfrom to=$&tstop
meas tran ena_float_v avg v(ena_float) from=$&tfrom to=$&tstop
meas tran out_low_v avg v(out_low) from=$&tfrom to=$&tstop
let standby_ua = max(standby_low_ua, standby_float_ua)
print standby_ua

* ena's pin capacitance in standby, from Im(Y)/w at 1 MHz about the supplies' DC values
ac lin 1 1meg 1meg
let cin_ena_ff = imag(-i(vena_low)) / (2*pi*1e6) * 1e15
print cin_ena_ff
.endc
.end
