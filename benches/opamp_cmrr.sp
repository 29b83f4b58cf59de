* opamp_cmrr: common-mode rejection of sakbb_opamp
.include $ROOT/circuits/sakbb_opamp.sp

vdd vdd 0 {vdd}
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 {vdd}
rena ena_drv ena 1k

vin src 0 dc 0.95 ac 0
rsrc src inp 1k
xdut vdd 0 inp inn out ena sakbb_opamp
cload out 0 2p

* DC feedback only, as in opamp_ol
* inn gets its own 1 kOhm and a series source, so that the common-mode run
* drives both pins through equal impedances.
rdc out hold 1g
cdc hold 0 1
vcm tie hold dc 0 ac 0
rtie tie inn 1k

.control
save v(out) v(inp) v(inn)

* differential run, then common-mode run
alter vin acmag=1
ac dec 100 1k 10meg
alter vcm acmag=1
ac dec 100 1k 10meg

* Both runs leave some of each mode at the pins (the input capacitance against the
* 1 kOhm sources differs between inp and inn), so the two gains are solved from the
* pin voltages of both runs instead of being read from one run each.
let diff1 = ac1.v(inp)-ac1.v(inn)
let common1 = (ac1.v(inp)+ac1.v(inn))/2
let diff2 = ac2.v(inp)-ac2.v(inn)
let common2 = (ac2.v(inp)+ac2.v(inn))/2
let det = diff1*common2-diff2*common1
let dm_gain = (ac1.v(out)*common2-ac2.v(out)*common1)/det
let cm_gain = (ac2.v(out)*diff1-ac1.v(out)*diff2)/det
let dm = db(dm_gain)
let cm = db(cm_gain)
let cmrr = dm-cm

meas ac dm_gain_db find dm at=1k
meas ac cm_gain_db find cm at=1k
meas ac cmrr_db find cmrr at=1k
meas ac cmrr_200k_db find cmrr at=200k
meas ac cmrr_2m_db find cmrr at=2meg
.endc
.end
