The rc_*.txt files are ngspice-45 wrdata output, made by running the deck below with `ngspice -b`.
The resistor and capacitor form a low-pass filter with its corner at 397.887 kHz.
The transient keeps 10 us to 20 us at a 100 ns step: one period of the 100 kHz tone and five of the 500 kHz tone.

- rc_ac.txt: `wrdata rc_ac.txt v(out)` after the AC sweep. A complex vector gives 3 columns: frequency, real part, imaginary part.
- rc_tones.txt: `wrdata rc_tones.txt v(mix) v(out)` after the linearized transient. Two real vectors give 4 columns: time, v(mix), time, v(out).
- rc_tone.txt: `wrdata rc_tone.txt v(out)` after the same transient. One real vector gives 2 columns: time, v(out).

```
* RC low-pass, 1 kOhm and 400 pF (corner 397.887 kHz), wrdata format fixtures
Vpass in 0 SIN(0.9 0.2 100k) AC 1
Vstop mix in SIN(0 0.05 500k)
R1 mix out 1k
C1 out 0 400p
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
ac dec 40 10k 10meg
wrdata rc_ac.txt v(out)
tran 100n 20u 10u 10n
linearize
wrdata rc_tones.txt v(mix) v(out)
wrdata rc_tone.txt v(out)
.endc
.end
```
