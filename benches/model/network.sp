* model network: admittances of sakbb_sk, one port driven at a time
* Currents are taken into the network.
vin in 0 dc 0.95 ac 1
vinp inp 0 dc 0.95 ac 0
vout out 0 dc 0.95 ac 0
xnet in inp out 0 sakbb_sk

.control
save i(vin) i(vinp) i(vout) v(xnet.mid) v(xnet.pole)
ac lin 1 2meg 2meg
let i_in = -i(vin)
let i_inp = -i(vinp)
let i_out = -i(vout)
wrdata network_in.txt i_in i_inp i_out v(xnet.mid) v(xnet.pole)

alter vin acmag=0
alter vinp acmag=1
ac lin 1 2meg 2meg
let i_in = -i(vin)
let i_inp = -i(vinp)
let i_out = -i(vout)
wrdata network_inp.txt i_in i_inp i_out v(xnet.mid) v(xnet.pole)
.endc
.end
