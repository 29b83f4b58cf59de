* opamp_ol: open-loop gain and unity-gain frequency of sakbb_opamp
.include $ROOT/circuits/sakbb_bias.sp
.include $ROOT/circuits/sakbb_opamp.sp

vdd vdd 0 {vdd}
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 {vdd}
rena ena_drv ena 1k

vin src 0 dc 0.95 ac 1
rsrc src inp 1k
xdut vdd 0 inp inn out ena sakbb_opamp
cload out 0 2p

* DC feedback only
* The loop corner sits near 1e-10 Hz, so it is fully open at 10 Hz and above.
rdc out inn 1g
cdc inn 0 1

.control
save v(out) v(inp) v(inn)
ac dec 50 1 10g

* Gain is taken between the input pins, which keeps the pole of the 1 kOhm source and
* the pair's input capacitance (about 6 degrees at the crossover) out of the figures.
let gain = db(v(out)/(v(inp)-v(inn)))
let phase = 180/pi*cph(v(out)/(v(inp)-v(inn)))
meas ac gain_db find gain at=10
meas ac ugf when gain=0 fall=1
meas ac phase_ugf find phase when gain=0 fall=1
let ugf_mhz = ugf/1e6
let ol_pm_deg = 180+phase_ugf
print ugf_mhz ol_pm_deg
wrdata opamp_ol.txt gain phase

* gain at both ends of the input range, where the tail and then the pair lose headroom
alter vin dc = 0.8
ac dec 10 1 100
let gain_low = db(v(out)/(v(inp)-v(inn)))
meas ac gain_low_db find gain_low at=10
alter vin dc = 1.1
ac dec 10 1 100
let gain_high = db(v(out)/(v(inp)-v(inn)))
meas ac gain_high_db find gain_high at=10
.endc
.end
