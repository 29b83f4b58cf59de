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

## Saved tt run of the model bench (model_tt/)

The files in model_tt/ come from one run of the model bench at tt on the extracted leaves:

```
signoff sim signoff/sakbb.toml model --corner tt --out build/model/tt1
```

They were copied from build/model/tt1/spec/model/tt. The tests fit the op-amp and the network from them as the bench does, and hold the fitted model to the rows of signoff/sakbb.toml.

| File | Made from |
|------|-----------|
| opamp_drive.txt, opamp_load.txt, opamp_bias.txt | The bench's files, trimmed to the rows from 1 kHz to 200 MHz (the fit's band) with `awk '$1 >= 999.999 && $1 <= 2.00001e8'` |
| opamp_noise.txt, follower_input.txt, network_in.txt, network_inp.txt | The bench's files, unchanged |
| printed.txt | The line `offset_v = ...` of model_follower.log and the line `vn_uvrms = ...` of model_filter_noise.log |

The run simulated the extraction of the GDS then in build/gds, so a change to the op-amp's layout or the network moves these figures a little. Make the folder again with the commands above after such a change.

square_sdr.txt is ngspice-45 wrdata output of the deck below, also run with `ngspice -b`.
Two behavioural sources apply the same square law, 0.05/V, to a 0.2 V 100 kHz tone alone and to the tone with a 0.1 V 500 kHz blocker in series.
The transient keeps 10 us to 20 us at a 100 ns step, so both columns hold one period of the tone and five of the blocker.
On the tone alone the law makes a second harmonic at 0.5% of the tone (-46.02 dBc), and the blocker adds a product at 400 kHz of the same size (-43.01 dBc for the two).

- square_sdr.txt: `wrdata square_sdr.txt v(out_alone) v(out_mixed)` after the linearized transient. Two real vectors give 4 columns: time, v(out_alone), time, v(out_mixed).

```
* Square-law stage, 0.05/V, on a tone alone and on the tone with a blocker, wrdata fixture
Vtone tone 0 SIN(0 0.2 100k)
Vblocker mixed tone SIN(0 0.1 500k)
Balone out_alone 0 V = 0.9 + V(tone) + 0.05*V(tone)*V(tone)
Bmixed out_mixed 0 V = 0.9 + V(mixed) + 0.05*V(mixed)*V(mixed)
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
tran 100n 20u 10u 10n
linearize
wrdata square_sdr.txt v(out_alone) v(out_mixed)
.endc
.end
```
