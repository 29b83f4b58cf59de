* filter_thd: distortion of a 200 kHz tone
.include $ROOT/circuits/sakbb_opamp.sp
.include $ROOT/circuits/sakbb.sp

* common mode of the tone, moved by make headroom
.param cm=0.95

* supply ramp
vdd vdd 0 pwl(0 0 1u {vdd})
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 pwl(0 0 1u {vdd})
rena ena_drv ena 1k

vin src 0 sin({cm} 0.15 200k)
rsrc src in 1k
xdut vdd 0 in out ena sakbb
cload out 0 2p

.save v(out)

* reltol tenfold tighter keeps the simulator's own harmonics below -100 dB
.options reltol=1e-4

.control
tran 5n 50u 40u 5n

* two periods from 40 us, since a start-up tail still shows in the harmonics at 20 us
linearize v(out)
wrdata filter_thd.txt v(out)
.endc
.end
