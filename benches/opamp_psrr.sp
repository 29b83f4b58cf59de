* opamp_psrr: supply rejection of sakbb_opamp as a follower
.include $ROOT/circuits/sakbb_opamp.sp

* The op-amp's vss pin has its own source against node 0, which keeps the input and
* the load referred to node 0 while that pin moves.
vdd vdd 0 dc {vdd} ac 0
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 dc {vdd}
rena ena_drv ena 1k

vss vss 0 dc 0 ac 0
vin src 0 dc 0.95
rsrc src inp 1k
xdut vdd vss inp out out ena sakbb_opamp
cload out 0 2p

.control
save v(out)

* vdd run, then vss run
alter vdd acmag=1
ac dec 100 100 10meg
alter vdd acmag=0
alter vss acmag=1
ac dec 100 100 10meg

let positive = db(ac1.v(out))
let negative = db(ac2.v(out))
meas ac psrr_pos_db find positive at=1k
meas ac psrr_neg_db find negative at=1k
meas ac psrr_pos_200k_db find positive at=200k
meas ac psrr_neg_200k_db find negative at=200k
meas ac psrr_pos_2m_db find positive at=2meg
meas ac psrr_neg_2m_db find negative at=2meg
.endc
.end
