* filter_noise: integrated output noise, 10 kHz to 2 MHz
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

* ngspice refuses .noise under KLU, so the Sparse solver is named here
.options sparse

.control
noise v(out) vin dec 100 10k 2meg

* noise2 holds the integral over the sweep
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
.endc
.end
