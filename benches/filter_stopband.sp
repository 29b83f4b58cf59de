* filter_stopband: worst gain of the whole filter from 40 MHz to 1 GHz
.include $ROOT/circuits/sakbb_opamp.sp
.include $ROOT/circuits/sakbb.sp

vdd vdd 0 {vdd}
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 {vdd}
rena ena_drv ena 1k

vin src 0 dc 0.95 ac 1
rsrc src in 1k
xdut vdd 0 in out ena sakbb
cload out 0 2p

.control
save v(out)
ac dec 400 40meg 1g

* Worst point by vector arithmetic, with no measure that could fail
let gain = db(v(out))
let stopband_db = vecmax(gain)
let worst = gain ge stopband_db
let stopband_mhz = vecmax(worst * real(frequency)) / 1e6
print stopband_db stopband_mhz

* whole response for the datasheet's plot
ac dec 50 40k 1g
wrdata filter_stopband.txt v(out)
.endc
.end
