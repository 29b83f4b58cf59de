* filter_ac: -3 dB frequency of the whole filter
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
ac dec 100 1k 100meg
wrdata filter_ac.txt v(out)
.endc
.end
