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

The -3 dB corner is placed at 1.932 MHz at tt on the extracted core, so that the kit's
process, supply and temperature spread keeps it between 1.6 and 2.4 MHz at the slow-cold
and fast-hot corners without trimming.

The op-amp core, sakbb_ota, is drawn by layout/sakbb_ota.py and signed off on its own in
signoff/sakbb_ota.toml. The bias generator and the network stay schematic.

![sakbb_ota layout](doc/sakbb_ota_layout.png)

The layout (rendered by `make layout-png`) is 28,621 um2. The Miller plates Ca (left, four 26.65 um units) and Cb and Cg
(right) sit beside the device rows. The rows from the bottom are the resistors, the
sinks (M5, M7 and M8), the input pair, the load mirror, and M6 with Mz and M9. The
15 met3 buses on the left carry every net, and each is labelled with its flat name.
The MIM top plates are on the nodes that the schematics put first: out1 for Ca, b for
Cb and g for Cg. out1 is the first stage's high-impedance output, so it takes the top
plate, and the bottom plate's capacitance to the substrate lands on a, which Rb holds,
and on out, which M6 drives.

## Results

Every figure below comes from `signoff run signoff/sakbb.toml` on this revision, with
sakbb_ota extracted from its layout (capacitance only) and the bias generator and
network from their schematics, unless the row says otherwise. The corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot (1.98 V, 85 C, res
and cap low).

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| f3db (MHz) | filter_ac | 1.6 to 2.4 | 1.9320 | 1.6120 | 2.3813 | met |
| ol_gain (dB) | opamp_ol | >= 60 | 65.0 | 64.5 | 63.9 | met |
| ugf (MHz) | opamp_ol | >= 50 | 92.5 | 92.9 | 102.4 | met |
| phase_margin (deg) | filter_loop | >= 55 | 75.8 | 79.3 | 71.6 | met |
| thd (dB) | filter_thd | <= -50 | -78.7 | -57.8 | -78.1 | met |
| offset_sigma (mV, 30 seeds) | opamp_offset | <= 4 | 1.39 | 1.31 | 1.51 | met |
| power (mW), tt only | filter_power | <= 1.6 | 0.851 | | | met |
| startup (us) | filter_startup | <= 10 | 0.29 | 0.53 | 0.10 | met |
| slew (V/us), stretch | opamp_slew | >= 30 | 49.5 | 37.7 | 65.5 | met |
| noise (uVrms), stretch | filter_noise | <= 120 | 57.7 | 51.6 | 60.5 | met |
| function_passband_tt (dB) | filter_function | -0.5 to 0.5 | 0.0008 | | | met |
| function_rejection_tt (dB) | filter_function | >= 20 | 28.6 | | | met |
| function_passband (dB) | filter_function | -0.5 to 0.5 | 0.0008 | -0.0030 | -0.0002 | met |
| function_rejection (dB) | filter_function | >= 20 | 28.6 | 31.9 | 24.9 | met |
| model_f3db (%) | model | <= 3 | 0.25 | 0.23 | 0.28 | met |

The offset row is judged at tt, where CI runs its 30 fixed seeds. The ss_cold and
ff_hot sigmas are from `make mismatch` (runs/mismatch.txt), which also gives the
systematic offset. The slew figure is the slower edge (falling). The rising edge gives
71.3, 47.2 and 99.0 V/us. The drawn core alone (`signoff run signoff/sakbb_ota.toml`)
passes drc, lvs, pex, its planted layout fault and ol_gain at the three corners.

The project adds rows of its own for the design review's findings:

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| feedback_cap (pF), C1 | filter_ac | <= 3 | 2.61 | 2.93 | 2.31 | met |
| trough_ringing (%) | filter_trough | <= 20 | 4.5 | 5.9 | 4.9 | met |
| mz_tracking (mV), VSGz - VSG6 | opamp_dc | -30 to 30 | -2.3 | -9.7 | 6.8 | met |
| gain_low_input (dB), input at 0.8 V | opamp_ol | >= 60 | 65.5 | 66.1 | 64.1 | met |
| gain_high_input (dB), input at 1.1 V | opamp_ol | >= 60 | 64.2 | 53.6 | 63.4 | missed, pending |
| model_corner (MHz), the model's -3 dB | model | 1.6 to 2.4 | 1.927 | 1.608 | 2.375 | met |
| cmrr (dB), 1 kHz | opamp_cmrr | >= 60 | 69.5 | 71.3 | 68.8 | met |
| psrr_pos (dB), vdd to follower output, 1 kHz | opamp_psrr | <= -45 | -57.6 | -55.5 | -57.6 | met |
| psrr_neg (dB), vss to follower output, 1 kHz | opamp_psrr | <= -45 | -59.2 | -57.4 | -59.7 | met |
| filter_psrr_pos (dB), vdd to filter output, 200 kHz | filter_psrr | <= -40 | -57.3 | -52.9 | -58.7 | met |
| zout_follower (Ohm), 2 MHz | opamp_zout | <= 25 | 11.4 | 13.3 | 9.8 | met |
| thd_follower (dB), by .four | opamp_four | <= -60 | -84.7 | -69.1 | -83.6 | met |
| step_overshoot (%), 100 mV step | filter_step | <= 8 | 4.12 | 4.09 | 4.08 | met |
| step_settling (ns), to 0.1 mV | filter_step | <= 1500 | 642 | 771 | 521 | met |

The figures of model_f3db, model_corner and the rows from cmrr down are from `make
datasheet`, which runs every bench of signoff/sakbb.toml at the three corners with
`signoff sim` on the same netlists.

The open-loop gain with the input at 1.1 V is short at ss_cold, where the pair has 34 mV
over VDsat. The design notes give the cause and three attempts, and runs/attempts
records them. THD at ss_cold holds with the tone about 0.95 V (-57.8 dB) and 0.90 V
(-66.8 dB), but reads -47.7 dB about 1.00 V (`make headroom`, runs/headroom.txt).

### Other runs

These are recorded under runs/ by make targets on the extracted core and are not part
of CI.

- `make startup` (runs/startup.txt): from supply ramps of 1, 10 and 100 us the output
  settles to within 10 mV by 0.53 us after the end of the ramp at worst (ss_cold, 1 us
  ramp). From the slower ramps it has settled before the ramp ends.
- `make crossings` (runs/crossings.txt): six corners that cross the locked ones, with
  the passives against the transistors and the supply against the temperature. The
  op-amp's resting gain (61.6 dB or more), UGF (59 MHz or more) and the loop's phase
  margin (69 degrees or more) hold. The untrimmed -3 dB corner does not: it reads
  2.683 MHz at ss, 1.62 V, -40 C with res and cap low, and 1.427 MHz at ff, 1.98 V,
  85 C with res and cap high. The gain with the input at 1.1 V reads 51.3 dB at ss,
  1.62 V, -40 C and 59.9 dB at ff, 1.62 V, 85 C.
- `make mismatch` (runs/mismatch.txt): 30 fixed seeds of the offset at the three
  corners, and of the loop and Rz·gm6 at ss_cold, beside their systematic figures.
- `make attempts` (runs/attempts/): three attempts at the gain with the input at 1.1 V,
  also run at the two crossings where it misses, and three at the -3 dB window over the
  crossings (R1 and R2 at 0.69 and 1.41 um wide, and the network re-centred). The
  corner still spreads by 1.79 to 1.88 from end to end against the window's 1.50.

### System model

sakbb/model.py holds the filter as nodal equations: the source, R1, R2, C1 and C2 with
their parasitics, and the op-amp as its two-stage small-signal form (gm1, the first
stage's output resistance and capacitance, Ca, Rz, Rb and Cb of the Miller branch, gm6,
the output resistance and load, and M7's coupling into the bias node), with its input
loading, offset and input noise. The bench `model` (sakbb/model_bench.py) simulates the
network, the core open loop, the follower's input admittance and the op-amp's noise at
its corner, fits the model to them, and simulates the whole filter's -3 dB corner on
transistors beside it. It also gives the long-record in-channel SNDR: a 200 kHz tone of
0.3 Vpp with an equal blocker at 10 MHz (or 4 MHz), 2^16 samples at 65.536 MHz, noise
from a fixed-seed generator shaped by the model's output noise density, and the HD2
and HD3 that filter_thd measures at that corner.

| Figure (model bench, `make datasheet`) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -3 dB, model (MHz) | 1.9271 | 1.6083 | 2.3747 |
| -3 dB, transistors (MHz) | 1.9320 | 1.6120 | 2.3813 |
| f3db_error_pct (%) | 0.25 | 0.23 | 0.28 |
| Output noise of the model, 10 kHz to 2 MHz (uVrms) | 57.5 | 51.4 | 60.3 |
| sndr_db, 10 MHz blocker (dB) | 65.1 | 57.6 | 64.7 |
| sndr_4m_db, 4 MHz blocker (dB) | 65.1 | 57.6 | 64.7 |

The SNDR is set by the noise at tt and ff_hot and by the distortion at ss_cold. The two
blockers add nothing in the channel, because no second- or third-order product of either
with the tone falls below 2 MHz. The SNDR is a figure of the model and gates nothing.

### Datasheet

doc/datasheet.md is generated by `make datasheet` with its plots (doc/datasheet_*.png):
every row at the three corners with its source and margin, the op-amp's open-loop and
follower parameters, the filter's PSRR, and the changes from the bipolar original. Note
that vss is the filter's signal reference (C2 returns to it), so it must be the same
ground as the mixer's and the ADC's reference.

One clean run of `.ci/run`, in a fresh clone with an empty HOME, took 6 min 3 s on this machine (8 cores), of which `signoff run signoff/sakbb.toml` is about 5.5 min.

## Blocks

| Cell | File | Ports | Contents |
|---|---|---|---|
| sakbb_bias | circuits/sakbb_bias.sp | vdd vss vbn | res_high_po into a diode-connected nfet_01v8 |
| sakbb_stage1 | circuits/sakbb_stage1.sp | vdd vss inp inn vbn out1 | nfet_01v8_lvt pair, nfet_01v8 tail, pfet_01v8 mirror with res_high_po degeneration |
| sakbb_stage2 | circuits/sakbb_stage2.sp | vdd vss out1 vbn out | M6, sink, split MIM Miller branch with Mz, Mz's gate bias |
| sakbb_ota | circuits/sakbb_ota.sp | vdd vss inp inn vbn out | stage 1 and stage 2, drawn by layout/sakbb_ota.py |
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
1/gm6. Rz·gm6 is 5.5 at ss_cold with a sigma of 0.21 over 30 seeds (opamp_rz, run
on the schematic by `make mismatch`). M8 is drawn in M7's row and M9 between Mz's
fingers, in the same 15 um fingers, because the ratio of M8 to M7 and the threshold of
M9 against Mz set Rz·gm6.

Near the trough of a large output swing, a and b are pulled below vdd while the gate
stays put. Ca is twice Cb, so a and b move by only a third of out, and VSGz drops by
6.9 mV at ss_cold. filter_trough checks the loop there. The gate is fed from the diode
through 1 MOhm with 1.5 pF to vss, and Rb is short enough to bring a up in about 0.4 us,
so Mz conducts from the start of a supply ramp. doc/design_notes.rst has the details.

## Using it

sakbb needs ngspice, Magic (for the kit's device generators) and the SKY130 kit under
$PDK_ROOT, Python 3 with numpy, scipy and pytest (and matplotlib for `make datasheet`), a Python with the klayout module
($PYTHON_EXE), and the sign-off tool `signoff`, which is installed on the machine and is
not part of this repository. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
SIGNOFF OPEN means that everything that failed is on signoff/pending.

| Command | What it does |
|---|---|
| `make gds` | draws sakbb_ota into build/gds/sakbb_ota.gds (the GDS is never committed) |
| `make layout-png` | renders the layout into doc/sakbb_ota_layout.png |
| `make sim` | runs the whole filter's benches at tt and prints their figures |
| `make test` | runs pytest, builds the GDS, runs `signoff run` on signoff/sakbb_ota.toml and signoff/sakbb.toml, and prints signoff/pending |
| `make startup` | filter_startup from 1, 10 and 100 us ramps, writes runs/startup.txt |
| `make headroom` | THD at ss_cold about 0.90, 0.95 and 1.00 V, and the open-loop gains, writes runs/headroom.txt |
| `make crossings` | each block's shortest bench at the corners of sweeps/crossings.toml, writes runs/crossings.txt |
| `make mismatch` | 30 fixed seeds of offset, loop and Rz·gm6, writes runs/mismatch.txt |
| `make attempts` | the recorded attempts at the gain with the input at 1.1 V and at the -3 dB window over the crossings, writes runs/attempts/ |
| `make datasheet` | every bench at tt, ss_cold and ff_hot, then writes doc/datasheet.md and its plots |

The testbenches are plain ngspice decks in benches/. Waveform measurements (THD from a
coherent record, single-bin DFT gain, -3 dB from an AC sweep) are in sakbb/measure.py,
with tests in tests/. tests/faults/ holds the planted faults that the sign-off runs
apply to a copy of the project: mz_bias_sink_tenth (M8 at a tenth of its W/L, in the
schematic and the layout script, fails phase_margin), network_c2_as_c1 (C2 drawn at
C1's size, which moves the model's corner near 0.91 MHz and fails model_corner) and
miller_plates_swapped (Ca drawn with its plates the other way round, fails lvs of
sakbb_ota). sakbb has no logic, so it
has no logic fault, logic testbench or OpenROAD flow. sweeps/ holds the configurations
of the crossing and mismatch runs and the patches of the recorded attempts.

## Documents

- doc/design_review.rst: the faults found in the architecture, each with its fix and the run
  that covers it.
- doc/design_notes.rst: the failures met while sizing and drawing, with their causes and
  fixes.
- doc/datasheet.md: the datasheet, generated by `make datasheet`.
- signoff/pending: every row not met, with its best figure and reason.
