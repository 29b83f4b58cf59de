* filter_psrr: supply rejection of the whole filter
.include $ROOT/circuits/sakbb_opamp.sp
.include $ROOT/circuits/sakbb.sp

* The filter's vss pin, which is also the return of C2 and of the wire loads, has its own
* source against node 0, so that the input and the load stay referred to node 0.
vdd vdd 0 dc {vdd} ac 0
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 dc {vdd}
rena ena_drv ena 1k

vss vss 0 dc 0 ac 0
vin src 0 dc 0.95
rsrc src in 1k
xdut vdd vss in out ena sakbb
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
meas ac filter_psrr_pos_db find positive at=1k
meas ac filter_psrr_neg_db find negative at=1k
meas ac filter_psrr_pos_200k_db find positive at=200k
meas ac filter_psrr_neg_200k_db find negative at=200k
meas ac filter_psrr_pos_2m_db find positive at=2meg
meas ac filter_psrr_neg_2m_db find negative at=2meg

* The same two runs to 200 MHz. They are kept apart from the 10 MHz runs because ngspice fits a
* decade sweep's points between its start and stop, so a new stop would move the figures above.
alter vss acmag=0
alter vdd acmag=1
ac dec 100 100 200meg
alter vdd acmag=0
alter vss acmag=1
ac dec 100 100 200meg

let positive_wide = db(ac3.v(out))
let negative_wide = db(ac4.v(out))
meas ac filter_psrr_pos_20m_db find positive_wide at=20meg
meas ac filter_psrr_neg_20m_db find negative_wide at=20meg
meas ac filter_psrr_pos_100m_db find positive_wide at=100meg
meas ac filter_psrr_neg_100m_db find negative_wide at=100meg

* last point, at 200 MHz exactly
let last = length(positive_wide)-1
let filter_psrr_pos_200m_db = positive_wide[last]
let filter_psrr_neg_200m_db = negative_wide[last]
print filter_psrr_pos_200m_db filter_psrr_neg_200m_db

* worst point of each wide run, and its frequency
let hertz = real(ac3.frequency)
let filter_psrr_pos_worst_db = vecmax(positive_wide)
let filter_psrr_neg_worst_db = vecmax(negative_wide)
let filter_psrr_pos_worst_mhz = vecmax(hertz*(positive_wide eq filter_psrr_pos_worst_db))/1e6
let filter_psrr_neg_worst_mhz = vecmax(hertz*(negative_wide eq filter_psrr_neg_worst_db))/1e6
print filter_psrr_pos_worst_db filter_psrr_pos_worst_mhz
print filter_psrr_neg_worst_db filter_psrr_neg_worst_mhz

wrdata filter_psrr.txt positive_wide negative_wide
.endc
.end
