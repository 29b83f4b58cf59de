# sakbb

sakbb is a 2 MHz second-order Butterworth low-pass filter and ADC driver for one I or Q
channel of a low-IF receiver on SKY130. It is a unity-gain Sallen-Key network around a
two-stage Miller op-amp and drives the ADC's 2 pF input directly, from one 1.62 to 1.98 V
supply, with no clock and no trim. The op-amp's nulling resistor is a triode pfet_01v8
(Mz) biased at the current density of the output device M6, so the compensation zero
follows 1/gm6 over process and temperature.

```
             R1          R2
  in --/\/\/--+--/\/\/--+--------|+ \
  (1 kOhm     |         |        |    >----+---- out (2 pF ADC)
   source)    C1        C2    +--|- /      |
              |         |     |            |
             out       vss    +------------+

  op-amp: sakbb_bias (vbn) -> stage 1: nfet_01v8_lvt pair, degenerated pfet_01v8 mirror
                           -> stage 2: M6 and sink, split Miller plates Ca, Cb with Mz between
```

The -3 dB corner is placed at 1.932 MHz at tt, so that the kit's process, supply and
temperature spread keeps it between 1.6 and 2.4 MHz at the slow-cold and fast-hot
corners without trimming.

## Results

Every figure below is from the schematic, with estimated wire loads, made by
`signoff sim signoff/sakbb.toml BENCH --corner CORNER` on the circuits of this revision.
CI runs the same benches in `signoff run signoff/sakbb.toml`. The corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot (1.98 V, 85 C, res
and cap low).

| Row | Bench | Limit | tt | ss_cold | ff_hot | Worst | Status |
|---|---|---|---|---|---|---|---|
| f3db (MHz) | filter_ac | 1.6 to 2.4 | 1.9321 | 1.6094 | 2.3860 | 2.3860 | met |
| ol_gain (dB) | opamp_ol | >= 60 | 65.0 | 64.5 | 63.8 | 63.8 | met on the schematic |
| ugf (MHz) | opamp_ol | >= 50 | 105.2 | 116.5 | 112.8 | 105.2 | met on the schematic |
| phase_margin (deg) | filter_loop | >= 55 | 73.6 | 71.2 | 70.2 | 70.2 | met on the schematic |
| thd (dB) | filter_thd | <= -50 | -77.8 | -58.0 | -77.5 | -58.0 | met |
| offset_sigma (mV, 30 seeds) | opamp_offset | <= 4 | 1.17 | 1.10 | 1.25 | 1.17 at tt | met |
| power (mW), tt only | filter_power | <= 1.6 | 0.848 | | | 0.848 | met |
| slew (V/us), stretch | opamp_slew | >= 30 | 50.9 | 37.8 | 69.4 | 37.8 | met on the schematic |
| noise (uVrms), stretch | filter_noise | <= 120 | 58.1 | 51.8 | 60.8 | 60.8 | met |
| function_passband_tt (dB) | filter_function | -0.5 to 0.5 | 0.0018 | | | 0.0018 | met |
| function_rejection_tt (dB) | filter_function | >= 20 | 28.6 | | | 28.6 | met |
| function_passband (dB) | filter_function | -0.5 to 0.5 | 0.0018 | -0.0026 | 0.0017 | -0.0026 | met |
| function_rejection (dB) | filter_function | >= 20 | 28.6 | 32.0 | 24.9 | 24.9 | met |
| model_f3db (%) | model | <= 3 | | | | | not built, pending |

The offset row is judged at tt, where CI runs its 30 fixed seeds. The ss_cold and
ff_hot sigmas are from the same bench with 30 seeds at those corners. The slew figure is
the slower edge (falling). The rising edge gives 80.0, 54.7 and
110.5 V/us. The rows on the op-amp's open loop, loop margin and slew are meant for the
extracted core. Until the core is drawn they are judged on the schematic, and
signoff/pending says so.

The project adds rows of its own for the design review's findings:

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| feedback_cap (pF), C1 | filter_ac | <= 3 | 2.61 | 2.93 | 2.31 |
| trough_ringing (%) | filter_trough | <= 20 | 3.7 | 4.3 | 4.1 |
| mz_tracking (mV), VSGz - VSG6 | opamp_dc | -30 to 30 | -7.4 | -15.4 | 2.7 |
| pair_saturation (mV), inp 0.8 and 1.1 V | opamp_dc | >= 0 | 291 | 33.6 | 543 |
| tail_saturation (mV), inp 0.8 and 1.1 V | opamp_dc | >= 0 | 83.7 | 79.6 | 76.7 |

`make crossings` runs the op-amp and loop benches at crossings of the ranges outside
the locked corners and records them in runs/crossings.txt. The op-amp holds its rows
there. The untrimmed -3 dB corner does not: it reads 1.523 MHz slow and hot at 1.62 V,
and 2.526 MHz fast and cold.

## Blocks

| Cell | File | Ports | Contents |
|---|---|---|---|
| sakbb_bias | circuits/sakbb_bias.sp | vdd vss vbn | res_high_po into a diode-connected nfet_01v8 |
| sakbb_stage1 | circuits/sakbb_stage1.sp | vdd vss inp inn vbn out1 | nfet_01v8_lvt pair, nfet_01v8 tail, pfet_01v8 mirror with res_high_po degeneration |
| sakbb_stage2 | circuits/sakbb_stage2.sp | vdd vss out1 vbn out | M6, sink, split MIM Miller branch with Mz, Mz's gate bias |
| sakbb_ota | circuits/sakbb_ota.sp | vdd vss inp inn vbn out | stage 1 and stage 2 |
| sakbb_opamp | circuits/sakbb_opamp.sp | vdd vss inp inn out | bias and core |
| sakbb_sk | circuits/sakbb_sk.sp | in inp out vss | R1, R2 (res_high_po), C1, C2 (cap_mim_m3_1) |
| sakbb | circuits/sakbb.sp | vdd vss in out | op-amp as a follower with the network |

R1 is 1 kOhm shorter than R2, because the 1 kOhm source of the bench and the mixer
completes it.

### The tracking nulling device

Mz sits between two Miller plates, out1 to node a (Ca) and node b to out (Cb), with a
res_high_po Rb holding a at vdd. Its channel therefore rests at vdd. Its gate is driven
from a pfet_01v8 diode whose source and well are on vdd and which carries a copy of the
bias current at M6's current density. VSG of Mz then equals VSG of M6 and Rz tracks
1/gm6. Over the three corners Rz·gm6 stays between 4.8 and 6.0 (opamp_dc, printed as
rz_gm6).

Near the trough of a large output swing, a and b are pulled below vdd while the gate
would stay put, and Rz would rise several times. Two things prevent this. Ca is twice Cb,
and the gate is fed through 1 MOhm with 1.5 pF to node a, so the gate follows a above
100 kHz. doc/design_notes.rst has the details, and filter_trough checks the loop at the
trough.

## Using it

sakbb needs ngspice and the SKY130 kit under $PDK_ROOT, Python 3 with numpy and pytest,
and the sign-off tool `signoff`, which is installed on the machine and is not part of
this repository. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
SIGNOFF OPEN means that everything that failed is on signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | runs the whole filter's benches at tt and prints their figures |
| `make test` | runs pytest, `signoff run signoff/sakbb.toml`, and prints signoff/pending |
| `make crossings` | runs each block's shortest bench at the crossings, writes runs/crossings.txt |

The testbenches are plain ngspice decks in benches/. Waveform measurements (THD from a
coherent record, single-bin DFT gain, -3 dB from an AC sweep) are in sakbb/measure.py,
with tests in tests/. tests/faults/ holds the planted fault that the sign-off run
applies to a copy of the project. sakbb has no logic, so it has no logic fault, logic
testbench or OpenROAD flow.

## Documents

- doc/design_review.rst: the faults found in the architecture, each with its fix and the run
  that covers it.
- doc/design_notes.rst: the failures met while sizing, with their causes and fixes.
- signoff/pending: every row and part not met or not built yet.
