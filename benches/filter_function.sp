* filter_function: passband tone and 10 MHz blocker after power-up
.include $ROOT/circuits/sakbb_opamp.sp
.include $ROOT/circuits/sakbb.sp

* supply ramp
vdd vdd 0 pwl(0 0 1u {vdd})
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 pwl(0 0 1u {vdd})
rena ena_drv ena 1k


* tone and blocker in series, 0.3 Vpp each about the common mode
vtone src blocker sin(0.95 0.15 200k)
vblocker blocker 0 sin(0 0.15 10meg)
rsrc src in 1k
xdut vdd 0 in out ena sakbb
cload out 0 2p

.save v(src) v(out)

.control
tran 1n 40u 30u 2n

* 10 us window, two periods of the tone and 100 of the blocker
linearize v(src) v(out)
wrdata filter_function.txt v(src) v(out)
.endc
.end
