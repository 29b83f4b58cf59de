* model opamp: node voltages and input noise of sakbb_ota, open loop with 2 pF
* M7's Cgd moves vbn, so the bias node is part of the fit.
vdd vdd 0 {vdd}
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 {vdd}
rena ena_drv ena 1k

vin src 0 dc 0.95 ac 1
rsrc src inp 1k noisy=0
xbias vdd 0 vbn ena en enb sakbb_bias
xota vdd 0 inp inn vbn out en enb sakbb_ota
cload out 0 2p

* DC feedback only, open above 1e-10 Hz
rdc out inn 1g
cdc inn 0 1

* test currents into out and vbn
iout 0 out dc 0 ac 0
ibias 0 vbn dc 0 ac 0

* ngspice refuses .noise under KLU
.options sparse

.control
* The source resistor is noiseless, so inoise is the op-amp's own.
noise v(out) vin dec 20 1k 100meg
setplot noise1
wrdata opamp_noise.txt inoise_spectrum

save v(inp) v(inn) v(xota.out1) v(xota.x2.a) v(xota.x2.b) v(out) v(vbn)
ac dec 20 1k 1g
wrdata opamp_drive.txt v(inp)-v(inn) v(xota.out1) v(xota.x2.a) v(xota.x2.b) v(out) v(vbn)

alter vin acmag=0
alter iout acmag=1
ac dec 20 1k 1g
wrdata opamp_load.txt v(inp)-v(inn) v(xota.out1) v(xota.x2.a) v(xota.x2.b) v(out) v(vbn)

alter iout acmag=0
alter ibias acmag=1
ac dec 20 1k 1g
wrdata opamp_bias.txt v(inp)-v(inn) v(xota.out1) v(xota.x2.a) v(xota.x2.b) v(out) v(vbn)
.endc
.end
