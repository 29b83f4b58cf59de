* filter_power: idle supply power of the whole filter
.include $ROOT/circuits/sakbb_opamp.sp
.include $ROOT/circuits/sakbb.sp

* supply ramp, input held at the common mode
vdd vdd 0 pwl(0 0 1u {vdd})
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 pwl(0 0 1u {vdd})
rena ena_drv ena 1k

vin src 0 dc 0.95
rsrc src in 1k
xdut vdd 0 in out ena sakbb
cload out 0 2p

.save i(vdd)
.tran 10n 60u

* late window, well after the Miller branch has settled
.meas tran idd_ua avg par('-i(vdd)*1e6') from=40u to=60u
.meas tran power_mw param='vdd*idd_ua*1e-3'
.end
