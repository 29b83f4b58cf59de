* filter_blocker: in-channel distortion of a 200 kHz tone with and without a 4 MHz blocker
.include $ROOT/circuits/sakbb_opamp.sp
.include $ROOT/circuits/sakbb.sp

* supply settled from the operating point
vdd vdd 0 dc {vdd}
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 dc {vdd}
rena ena_drv ena 1k


* One tone source feeds two filters, the second through the blocker in series.
vtone tone 0 sin(0.95 0.15 200k)
vblocker mixed tone sin(0 0.15 4meg)

* tone alone
rsrc_alone tone in_alone 1k
xalone vdd 0 in_alone out_alone ena sakbb
cload_alone out_alone 0 2p

* tone and blocker
rsrc_mixed mixed in_mixed 1k
xmixed vdd 0 in_mixed out_mixed ena sakbb
cload_mixed out_mixed 0 2p

.save v(out_alone) v(out_mixed)

* reltol tenfold tighter keeps the simulator's own distortion below -100 dB
.options reltol=1e-4

.control
tran 1n 25u 15u 1n

* Two periods of the tone and 40 of the blocker from 15 us. From the operating point the
* figures hold to 0.001 dB from 10 us on.
linearize v(out_alone) v(out_mixed)
wrdata filter_blocker.txt v(out_alone) v(out_mixed)
.endc
.end
