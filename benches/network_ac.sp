* network_ac: feedback capacitor C1 of sakbb_sk from its port currents
* The ports rest at mid-supply. The network is linear, so the level does not move the figure.
vin in 0 dc {vdd/2} ac 0
vinp inp 0 dc {vdd/2} ac 0
vout out 0 dc {vdd/2} ac 1
xnet in inp out 0 sakbb_sk

* With in, inp and vss at AC ground, C1 is the only path from out into in and inp. C2,
* the pole's plate, the bottom plates and the resistor bodies all return to vss. At 10 kHz
* C1 is about 6 MOhm against 20 kOhm of R1 and R2 in parallel, so mid stays within 0.3%
* of ground and the current lost to vss there is in quadrature and negligible.
.control
save i(vin) i(vinp)
ac lin 1 10k 10k
let c1_pf = 1e12 * imag(i(vin) + i(vinp)) / (2 * pi * real(frequency))
print c1_pf
.endc
.end
