* opamp_four: distortion of sakbb_opamp as a follower, by ngspice's own Fourier analysis
.include $ROOT/circuits/sakbb_opamp.sp

* supply ramp
vdd vdd 0 pwl(0 0 1u {vdd})
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 pwl(0 0 1u {vdd})
rena ena_drv ena 1k

vin src 0 sin(0.95 0.15 200k)
rsrc src inp 1k
xdut vdd 0 inp out out ena sakbb_opamp
cload out 0 2p

.save v(out)

* reltol tenfold tighter keeps the simulator's own harmonics below -100 dB
.options reltol=1e-4

.control
tran 5n 50u 40u 5n

* fourier takes the last whole period (45 to 50 us). A grid of 1000 points with cubic
* interpolation keeps its resampling error below the harmonics of interest.
set fourgridsize=1000
set polydegree=3
fourier 200k v(out)

* thd11 is in percent, fourier11[1] holds the magnitudes from DC up
let thd_four_db = 20*log10(thd11/100)
let magnitude = fourier11[1]
let hd2_db = 20*log10(magnitude[2]/magnitude[1])
let hd3_db = 20*log10(magnitude[3]/magnitude[1])
print thd_four_db hd2_db hd3_db
.endc
.end
