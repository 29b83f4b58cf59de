# sakbb

sakbb is a 2 MHz second-order Butterworth low-pass filter and ADC driver for one I or Q
channel of a low-IF receiver on SKY130. It is a unity-gain Sallen-Key network around a
two-stage Miller op-amp and drives the ADC's 2 pF input directly, from one 1.62 to 1.98 V
supply, with no clock and no trim. The op-amp's nulling resistor is a triode pfet_01v8
(Mz) biased at the current density of the output device M6, so the compensation zero
follows 1/gm6 over process and temperature.

```
                R1a        R1b..d        R2
  in --/\/\/--+--/\/\/--+--/\/\/--+--------|+ \
  (1 kOhm     |         |         |        |    >----+---- out (2 pF ADC)
   source)    Cp        C1        C2    +--|- /      |
              |         |         |     |            |
             vss       out       vss    +------------+

  sakbb (drawn macro): pins in, out, ena, vdd and vss
  sakbb_sk (drawn):    R1, R2, C1, C2 and the stopband pole Cp
  sakbb_opamp:         sakbb_bias (drawn, vbn) -> sakbb_ota (drawn):
                       stage 1: nfet_01v8_lvt pair, degenerated pfet_01v8 mirror
                       stage 2: M6 and sink, split Miller plates Ca, Cb with Mz between
```

It is handed over as one macro, sakbb, which layout/sakbb.py places from the three leaf
cells, each drawn by its own klayout.db script. The macro and each leaf are signed off on
their own.

## The macro

![sakbb layout](doc/sakbb_layout.png)

The macro (above, rendered by `make layout-png`) is 198.06 x 117.25 um, 23,224 um2. The
core sakbb_ota takes the right, the network sakbb_sk the upper left and the bias
generator sakbb_bias, turned round, the lower left. Each leaf stands 2 um off the core's
left edge, where the core brings out the nets that join them.

- inp enters the core on its upper gate track, between the pair's vss track and a vss
  shield, and meets the network's inp through one via2 in the gap. The macro's corner
  reads 0.016 to 0.020 % under the leaves', about 0.25 fF at 1 % for every 12 to 14 fF.
- out comes from C1's bottom plates on met4. The network's vss is C2's bottom plate,
  dropped onto the pair's vss track next to inp.
- The bias generator's vss pin lands on the end of the sinks' source rail, the one point
  where the diode's source meets them. vbn and vdd jog across the gap to the core's
  entries.
- The follower's feedback (inn to out) is a short met2 jumper across the core's vdd bus.
- ena runs straight on met2 from the left edge, under the network, to the bias
  generator, whose receiver and antenna diode it meets first. en and enb go down the gap
  on met3, across vbn's jog, to the core's entries below it.

| Pin | Type | Function | Edge, metal | LEF |
|---|---|---|---|---|
| in | analog input | filter input, 0.95 V common mode, from the mixer's 1 kOhm | left, met2 | INPUT, SIGNAL |
| out | analog output | filter output into the ADC's 2 pF | bottom, met3 | OUTPUT, SIGNAL, gate area 40 um2, diffusion area 104.6 um2 |
| ena | 1.8 V CMOS input | high runs the filter, low or open powers it down; Schmitt thresholds 0.96 to 1.00 V rising and 0.51 to 0.86 V falling over the corners, 63 fF with ena low (below) | left, met2 | INPUT, SIGNAL, gate area 1.76 um2, diffusion area 0.32 um2 |
| vdd | power | 1.62 to 1.98 V, a filtered analog supply | top, met5 pad over met4 | INOUT, POWER |
| vss | ground | ground and the filter's signal reference | bottom, met5 pad over met4 | INOUT, GROUND |

### Views

`make views` writes the views that an integrator's flow reads into build/views, and none
of them is committed. The LEF abstract is written by Magic from the GDS
(layout/sakbb_lef.tcl), with only the five pins as ports, so the leaves' probe labels
stay labels. It obstructs every layer over the macro but the pins. vdd and vss are 6 um
met5 pads over their met4 tabs at the top and bottom edges, where a chip's met5 grid can
land, and the rest of met5 is obstructed and carries the kit's met5 fill-block (117/4),
so that neither the grid nor the fill passes over inp, mid and g. Magic writes the
antenna areas on out and ena, the two pins that reach a gate or a diffusion (in ends on
R1's poly). ena's diffusion area is the kit's antenna diode at the receiver. signoff/sakbb_top.toml gives the LEF to signoff's lef check, and
tests/test_views.py checks with Icarus Verilog that the blackbox, the SPICE subcircuit and
the LEF agree on the five ports and their directions, and that vdd and vss are USE POWER
and GROUND.

| View | File | Written by | Committed |
|---|---|---|---|
| GDS | build/views/sakbb.gds | `make gds` (layout/sakbb.py), copied by `make views` | no |
| LEF abstract | build/views/sakbb.lef | `make views` (Magic, layout/sakbb_lef.tcl) | no |
| Extracted SPICE | build/views/sakbb.spice | `make views` (`signoff extract`) | no |
| Blackbox Verilog | verilog/sakbb.v | by hand | yes |

Note that the macro does not yet block the chip's fill on met1 to met4, on diffusion or
on poly. The sign-off extracts the macro with Magic, which reads those fill-block layers
as obstructions between the wires and then loses their coupling (inp fell from 28.55 to
9.02 fF with them drawn). So the integrator must keep the chip's fill on those layers off
the macro's box. It stays open in signoff/pending.

Antennas are not checked by the sign-off. `make antenna`, run by `make test`, runs
Magic's antenna check (sakbb/antenna.py) on build/gds/sakbb.gds and fails on any
violation. It finds none on the macro, and tests/test_antenna.py shows that it catches a
planted 600 um met1 track on a minimum gate (ratio 6867 against 400). The check stands
in for a row of the macro's configuration, which signoff refuses for a command that reads
no netlist (signoff/pending).

| Cell | Script | Configuration | Area |
|---|---|---|---|
| sakbb | layout/sakbb.py | signoff/sakbb_top.toml | 23,224 um2 (198.06 x 117.25 um) |
| sakbb_ota | layout/sakbb_ota.py | signoff/sakbb_ota.toml | 14,686 um2 (125.25 x 117.25 um) |
| sakbb_sk | layout/sakbb_sk.py | signoff/sakbb_sk.toml | 4,149 um2 (70.81 x 58.60 um) |
| sakbb_bias | layout/sakbb_bias.py | signoff/sakbb_bias.toml | 1,018 um2 (43.30 x 23.52 um) |

## Results

Each figure comes from one of three sources, named with its table:

- the extracted macro: signoff/sakbb_top.toml simulates the whole macro extracted from its
  layout (capacitance only), with the wiring between the leaves;
- the extracted leaves: signoff/sakbb.toml simulates the three leaves extracted on their
  own, joined by the schematic's top levels (sakbb_opamp and sakbb), which is where the
  loop can be broken;
- the model: sakbb/model.py, fitted at each corner from block runs on the extracted
  leaves.

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot
(1.98 V, 85 C, res and cap low).

### The extracted macro

From CI's `signoff run signoff/sakbb_top.toml` (the clean run below). f3db is the
specification's row. The others are the project's own rows on the macro.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| f3db (MHz) | filter_ac | 1.6 to 2.4 | 1.9352 | 1.6120 | 2.3877 | met here, missed at slow-hot and fast-cold (pending) |
| startup (us) | filter_startup | <= 10 | 0.03 | 0.60 | -0.13 | met |
| thd (dB) | filter_thd | <= -50 | -78.7 | -58.0 | -78.2 | met |
| step_overshoot (%), 100 mV step | filter_step | <= 8 | 3.76 | 3.74 | 3.70 | met |
| stopband (dB), 40 MHz to 1 GHz | filter_stopband | <= -50 | -56.1 | -58.4 | -53.4 | met |
| overload_recovery_low (us), after 5 us at 0 V | filter_overload | <= 2.5 | 1.39 | 1.70 | 1.10 | met |
| overload_recovery_high (us), after 5 us at vdd | filter_overload | <= 2.5 | 1.51 | 1.60 | 1.30 | met |
| standby (nA), ena low or let go | filter_standby | <= 1000 | 0.32 | 0.24 | 1.02 | met |
| wake (us), from a 1 us ena edge | filter_wake | <= 2 | 1.27 | 1.56 | 1.12 | met |

The network is centred on the corner that the macro gives with its wire resistance, once
the resistance that Magic puts on the li at each resistor head is taken out, because the
kit's model already holds it in its end resistance (`make wires-split`,
runs/wires_split.txt). There the macro's corner is 1.9333, 1.6105 and 2.3850 MHz, 0.66 %
inside the window at ss_cold and 0.62 % at ff_hot. The signed-off figures above have
capacitance only and sit about 0.1 % higher, 0.75 % and 0.51 % inside. The standby gate
from out to inp adds about 1.6 fF to inp, and the network was centred again with it in
place (R1's and R2's pieces 10 nm shorter). One 10 nm step in
the length of R1's and R2's pieces (the generator's grid) moves the corner by about
0.1 %.

standby is the larger of two supply currents, with ena driven low and with ena's driver
let go after the filter has run, so that only the receiver's pull-down takes the pin
low. wake counts from the start of a 1 us ena edge from 10 kOhm until out stays within
10 mV and Mz's gate within 30 mV of where they rest. On the way out dips by 617 to 826 mV
for a few tens of nanoseconds, because the sink comes up with the tail while out1 still
sits at vdd (the datasheet's Power-down section, from `make datasheet`,
build/datasheet/macro/sim.log). ena's thresholds are 0.96 to 1.00 V rising and 0.51 to
0.86 V falling over the three corners, and the pin takes 63 fF with ena low and 1.4 to
2.1 uA into its pull-down with ena high (ena_receiver on the drawn bias generator and
filter_standby on the macro, same run).

Magic's met4 over each MIM plate adds 0.53 % to the extracted C1 and lowers the extracted
corner by about 0.4 % against the kit's model, although every top plate is strapped by
narrow met4. Every figure above still carries it. On the kit's models alone the corner
would sit about 0.3 % above the signed-off one (near 1.941, 1.617 and 2.395 MHz, 1.0 %
and 0.2 % inside the window). We have not centred on that estimate, because the excess is
known from a scratch extraction of one unit and the network's (design notes, the network).

### The extracted leaves

From `make datasheet` (build/datasheet/leaves/sim.log), which runs every bench of
signoff/sakbb.toml at the three corners with `signoff sim`. CI's `signoff run
signoff/sakbb.toml` simulates the same netlists.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| f3db (MHz) | filter_ac | 1.6 to 2.4 | 1.9356 | 1.6122 | 2.3881 | met here, missed at slow-hot and fast-cold (pending) |
| ol_gain (dB) | opamp_ol | >= 60 | 65.0 | 64.5 | 63.8 | met |
| ugf (MHz) | opamp_ol | >= 50 | 88.0 | 90.1 | 99.7 | met |
| phase_margin (deg) | filter_loop | >= 55 | 69.9 | 74.0 | 65.8 | met |
| thd (dB) | filter_thd | <= -50 | -78.7 | -58.0 | -78.2 | met |
| offset_sigma (mV, 30 seeds) | opamp_offset | <= 4 | 1.70 | 1.57 | 1.87 | met |
| power (mW), tt only | filter_power | <= 1.6 | 0.848 | | | met |
| startup (us) | filter_startup | <= 10 | 0.03 | 0.60 | -0.13 | met |
| slew (V/us), stretch | opamp_slew | >= 30 | 49.4 | 38.0 | 64.9 | met |
| noise (uVrms), stretch | filter_noise | <= 120 | 57.6 | 51.6 | 60.2 | met |
| function_passband_tt (dB) | filter_function | -0.5 to 0.5 | -0.002 | | | met |
| function_rejection_tt (dB) | filter_function | >= 20 | 29.6 | | | met |
| function_passband (dB) | filter_function | -0.5 to 0.5 | -0.002 | -0.007 | -0.002 | met |
| function_rejection (dB) | filter_function | >= 20 | 29.6 | 33.5 | 25.4 | met |
| model_f3db (%), the model against the leaves | model | <= 3 | 0.26 | 0.24 | 0.30 | met |

The specification states offset and noise on the schematic, and these rows run on the
extracted leaves like the others. On the schematic (`make datasheet`,
build/datasheet/schematic/sim.log) offset_sigma reads 1.29, 1.22 and 1.38 mV and noise
57.92, 51.94 and 60.44 uVrms at tt, ss_cold and ff_hot. The offset row is judged at tt, where CI runs its 30
fixed seeds, and the ss_cold and ff_hot sigmas are from the same `make datasheet` run. The
slew figure is the slower edge (falling). The rising edge gives 73.9, 49.4 and
102.1 V/us.

Each leaf is signed off on its own, with `signoff run` on its configuration: drc, lvs,
pex and its rows at the three corners.

| Leaf | Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| sakbb_ota | ol_gain (dB) | opamp_ol | >= 60 | 65.0 | 64.5 | 63.8 |
| sakbb_sk | feedback_cap (pF), C1 | network_ac | <= 3 | 2.54 | 2.86 | 2.25 |
| sakbb_bias | bias_ref (uA), project row | bias_ref | 12 to 40 | 21.8 | 16.1 | 28.8 |
| sakbb_bias | bias_vbn (V), project row | bias_ref | 0.45 to 0.95 | 0.655 | 0.695 | 0.628 |

The leaves' figures are from the clean CI run below (`signoff run` on each leaf's
configuration). feedback_cap reads C1 from the current into in and inp, held at AC
ground, with out driven at 10 kHz. It carries the met4 excess above (0.53 % of C1).

The project adds rows of its own for the design review's findings in
signoff/sakbb.toml, on the extracted leaves (`make datasheet`, build/datasheet/leaves):

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| stopband (dB), 40 MHz to 1 GHz | filter_stopband | <= -50 | -56.0 | -58.4 | -53.4 | met |
| overload_recovery_low (us), after 5 us at 0 V | filter_overload | <= 2.5 | 1.39 | 1.70 | 1.10 | met |
| overload_recovery_high (us), after 5 us at vdd | filter_overload | <= 2.5 | 1.51 | 1.60 | 1.30 | met |
| trough_ringing (%) | filter_trough | <= 20 | 4.36 | 5.37 | 4.84 | met |
| mz_tracking (mV), VSGz - VSG6 | opamp_dc | -30 to 30 | -2.2 | -9.7 | 6.8 | met |
| gain_low_input (dB), input at 0.8 V | opamp_ol | >= 60 | 65.5 | 66.1 | 64.1 | met |
| gain_high_input (dB), input at 1.1 V | opamp_ol | >= 60 | 64.1 | 53.5 | 63.4 | missed, pending |
| model_corner (MHz), the model's -3 dB | model | 1.6 to 2.4 | 1.930 | 1.608 | 2.381 | met |
| model_open_loop_magnitude (dB), A(jf) 10 kHz to 50 MHz | model | <= 0.1 | 0.038 | 0.043 | 0.035 | met |
| model_open_loop_phase (deg), A(jf) 10 kHz to 50 MHz | model | <= 1.5 | 0.47 | 0.69 | 0.58 | met |
| model_noise (%), against filter_noise | model | <= 2 | 0.32 | 0.34 | 0.27 | met |
| cmrr (dB), 1 kHz | opamp_cmrr | >= 60 | 69.6 | 70.7 | 68.9 | met |
| psrr_pos (dB), vdd to follower output, 1 kHz | opamp_psrr | <= -45 | -57.6 | -55.6 | -57.6 | met |
| psrr_neg (dB), vss to follower output, 1 kHz | opamp_psrr | <= -45 | -59.2 | -57.3 | -59.7 | met |
| filter_psrr_pos (dB), vdd to filter output, 200 kHz | filter_psrr | <= -40 | -57.7 | -53.2 | -58.9 | met |
| zout_follower (Ohm), 2 MHz | opamp_zout | <= 25 | 11.5 | 13.2 | 9.9 | met |
| thd_follower (dB), by .four | opamp_four | <= -60 | -84.9 | -69.8 | -83.8 | met |
| step_overshoot (%), 100 mV step | filter_step | <= 8 | 3.76 | 3.74 | 3.70 | met |
| step_settling (ns), to 0.1 mV | filter_step | <= 1500 | 647 | 778 | 525 | met |
| standby (nA), ena low or let go | filter_standby | <= 1000 | 0.32 | 0.25 | 1.02 | met |
| wake (us), from a 1 us ena edge | filter_wake | <= 2 | 1.27 | 1.56 | 1.12 | met |
| ena_high_level (% of vdd), rising threshold | ena_receiver | <= 65 | 53.5 | 59.9 | 50.4 | met |
| ena_low_level (% of vdd), falling threshold | ena_receiver | >= 30 | 41.0 | 31.5 | 43.5 | met |
| ena_hysteresis (mV) | ena_receiver | >= 50 | 224 | 461 | 136 | met |

The stopband's worst gain is at 40 MHz at every corner, and the datasheet plots the
response to 1 GHz on the macro. The pole ahead of the network
(R1's first piece with a 25 um plate to vss, near 12 MHz) makes the response fall
steadily up to 1 GHz, where it used to climb back to -39 dB near 170 MHz.

The open-loop gain with the input at 1.1 V is short at ss_cold, where the pair has 34 mV
over VDsat. The design notes give the cause and three attempts, and runs/attempts
records them.

### Rails and wire resistance

The sign-off extracts capacitance only, so the rails were sized by hand. `make rails`
writes the core's rail table (doc/rails.rst, included in the design notes) from the
drawn shapes and the branch currents of opamp_currents at ff_hot (runs/currents.txt).
Every rail and via on a bias-current path carries 10 % of the kit's electromigration
rating or less (half is allowed), and no net drops more than 1.8 mV from end to end. The
bias generator's diode returns its 28.8 uA onto the end of the sinks' track, and its
sources and the sinks' lie within 0.41 mV of each other at ff_hot (0.5 mV allowed). In
the macro the bias generator's jogs carry its current at 3 % of their rating, and the
network carries no DC current.

`make wires` runs each configuration again with wire resistance extracted, beside the
capacitance-only run, at the three corners (runs/wires.txt):

- On the macro (filter_power, filter_startup and filter_ac on the whole extraction) the
  supply current moves by -0.85 to -0.99 % and the -3 dB corner by -0.38 to -0.45 %. The
  start-up time moves by +1.21 and +1.76 % at ss_cold and ff_hot, but by +8.43 % at tt,
  over the 2 % that the project allows. There ena rises with the supply and the output
  settles 26.0 ns after the end of the ramp, and the wires add 2.2 ns.
- `make wires-split` (runs/wires_split.txt) splits the corner's move on both
  configurations. About three quarters of it (-0.29 to -0.35 %) is the 16.4 Ohm that
  Magic puts at each of the 16 resistor heads, which the kit's model already holds, and
  the rest (-0.09 to -0.11 %) is the network's own wiring (the in and inp tracks and the
  via1s at mid). Shorting every resistor of the network gives the capacitance-only
  corner back within 0.01 % on the leaves and 0.025 % on the macro, so the op-amp's
  wiring has almost no part in it.
- On the leaves (filter_power, opamp_ol, opamp_slew, filter_loop and filter_ac) the supply
  current, the falling slew and the corner move by 0.38 to 1.28 %. The UGF moves by +1.88
  to +4.98 % and the phase margin by -2.10 to -3.63 %. Before the power-down devices the
  wiring itself moved them by under 0.2 %. The rest is the resistance that Magic puts at the core's device
  terminals, and the design notes give the split and the three layouts that were tried.

Both misses stay in signoff/pending. The phase margin with wire resistance is 64.1
degrees or more against the 55 degree row, and the start-up 0.61 us against 10 us.

### Other runs

These are recorded under runs/ by make targets on the drawn leaves (signoff/sakbb.toml)
and are not part of CI.

- `make startup` (runs/startup.txt): from supply ramps of 1, 10 and 100 us, with ena
  rising with the supply, the output settles to within 10 mV by 0.60 us after the end of
  the ramp at worst (ss_cold, 1 us ramp). From the slower ramps it has settled before
  the ramp ends.
- `make headroom` (runs/headroom.txt): THD at ss_cold holds with the tone about 0.95 V
  (-58.0 dB) and 0.90 V (-66.9 dB), but reads -48.1 dB about 1.00 V.
- `make crossings` (runs/crossings.txt): six corners that cross the locked ones, with
  the passives against the transistors and the supply against the temperature. The
  op-amp's resting gain (61.6 dB or more), UGF (57.7 MHz or more) and the loop's phase
  margin (63.6 degrees or more) hold. The untrimmed -3 dB corner does not. With the
  passives against the transistors it reads 2.676 MHz at ss, 1.62 V, -40 C with res
  and cap low, and 1.4345 MHz at ff, 1.98 V, 85 C with res and cap high. With the
  passives paired as in the locked corners (high with ss, low with ff) it reads
  1.533 MHz at ss, 1.62 V, 85 C and 2.5157 MHz at ff, 1.98 V, -40 C. The gain with the
  input at 1.1 V reads 51.2 dB at ss, 1.62 V, -40 C and 59.9 dB at ff, 1.62 V, 85 C.
- `make mismatch` (runs/mismatch.txt): 30 fixed seeds of the offset at the three
  corners (sigma 1.70, 1.57 and 1.87 mV, systematic 0.16, -0.02 and 0.43 mV), of the
  loop at ss_cold (phase margin 70.3 to 75.7 degrees) and of Rz·gm6 at ss_cold (5.23 to
  5.82, sigma 0.15).
- `make load` (runs/load.txt): filter_loop with 0.5 to 10 pF on out. The phase margin
  stays above 50 degrees up to 5 pF, and falls to 44.4, 49.8 and 41.0 degrees with
  10 pF at tt, ss_cold and ff_hot.
- `make blocker` (runs/blocker.txt): the in-channel signal-to-distortion ratio on the
  macro with a 4 MHz blocker as large as the 200 kHz tone, and with the tone alone. At
  ss_cold it falls from 58.04 to 57.32 dB, and at tt and ff_hot by 0.12 and 0.51 dB.
- `make attempts` (runs/attempts/): three attempts at the gain with the input at 1.1 V,
  also run at the two crossings where it misses, three at the -3 dB window over the
  crossings, and two layouts of Mz beside the kept one at the wire-resistance budget.
  Over the crossings the corner spreads by 1.81 with R at 0.69 um, 1.79 at 1.41 um and
  1.87 re-centred, against the window's 1.50.

### System model

sakbb/model.py holds the filter as nodal equations: the source, R1 with the stopband
pole at its first piece, R2, C1 and C2 with their parasitics, and the op-amp as its
two-stage small-signal form (gm1 with the first stage's mirror pole, the first stage's
output resistance and capacitance, Ca, Rz, Rb and Cb of the Miller branch, gm6, the
output resistance and load, and M7's coupling into the bias node), with its input
loading, offset and input noise. The bench `model` (sakbb/model_bench.py) simulates the
network, the core open loop, the follower's input admittance and the op-amp's noise at
its corner, fits the model to them, and simulates the whole filter's -3 dB corner and
output noise on transistors beside it. Three project rows hold the fitted open-loop gain
to the core's own run from 10 kHz to 50 MHz and the model's noise to filter_noise (in the
table above). It also gives the long-record in-channel SNDR: a 200 kHz tone of 0.3 Vpp
with an equal blocker at 10 MHz (or 4 MHz), 2^16 samples at 65.536 MHz, noise from a
fixed-seed generator shaped by the model's output noise density, and HD2 to HD5 as
filter_thd measures them at that corner.

| Figure (model bench, `make datasheet`) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -3 dB, model (MHz) | 1.9304 | 1.6082 | 2.3811 |
| -3 dB, extracted leaves (MHz) | 1.9355 | 1.6121 | 2.3883 |
| f3db_error_pct (%) | 0.26 | 0.24 | 0.30 |
| Ca and Cb, fitted (pF) | 5.758, 2.873 | 6.453, 3.229 | 5.099, 2.537 |
| Corner's move from finite gain, model (%) | +0.80 | +0.76 | +0.84 |
| Corner's move from finite gain, transistors (%) | +1.07 | +1.01 | +1.14 |
| Output noise of the model, 10 kHz to 2 MHz (uVrms) | 57.5 | 51.4 | 60.1 |
| sndr_db, 10 MHz blocker (dB) | 65.1 | 57.5 | 64.7 |
| sndr_4m_db, 4 MHz blocker (dB) | 65.1 | 56.9 | 64.7 |

The corner's move from finite gain is taken against the same model with an ideal
op-amp and the same input loading. The SNDR is set by the noise at tt and ff_hot and by
the distortion at ss_cold. It is a figure of the model and gates nothing. The
transistors' own figure with the 4 MHz blocker is under `make blocker` above.

### Datasheet

doc/datasheet.md is generated by `make datasheet` with its plots (doc/datasheet_*.png).
It runs the benches of the macro's configuration on the extracted macro, those of
signoff/sakbb.toml on the extracted leaves, and the offset and noise benches on the
schematic, and takes each figure from the macro where the macro has its bench. Every
row names its source and run. It gives the pins, the rows at the three corners with
their margins, the op-amp's open-loop and follower parameters, PSRR+ and PSRR- to
200 MHz, the stopband to 1 GHz, the phase margin against the load (`make load`), the
overload recovery, the model against the transistors with the 4 MHz blocker (`make
blocker`), and the changes from the bipolar original. sakbb/datasheet.py reads the runs
and writes the tables, and sakbb/plots.py draws the plots. Note that vdd must be a
filtered analog supply, because PSRR+ reaches 0 dB near 100 MHz, and that vss is the
filter's signal reference (C2 and the pole's plate return to it), so it must be the same
ground as the mixer's and the ADC's reference.

One clean run of `.ci/run`, in a fresh clone of 58fb46b with ../shared beside it, an
empty HOME and CI=true, took 4 min 51 s on this machine (8 cores), with SIGNOFF PASS for
the macro (its lef check included) and the three leaves, no antenna violation, both
faults of the macro caught (x_switch_left_out by standby), and SIGNOFF OPEN for
signoff/sakbb.toml (gain_high_input alone open). The rows of signoff/sakbb.toml take
111 s of it and the macro's rows 63 s. Its 112 values of signoff/sakbb.toml and 27 of
signoff/sakbb_top.toml (build/signoff/*/spec/values.csv) equal those of the same rows in
`make datasheet`. `make sim` took 1 min 29 s in a fresh
clone of a00205c, with the GDS built first.

## Blocks

| Cell | File | Ports | Contents |
|---|---|---|---|
| sakbb_bias | circuits/sakbb_bias.sp | vdd vss vbn ena en enb | res_high_po in eleven pieces, behind a pfet switch, into a diode-connected nfet_01v8, and the ena receiver (antenna diode, weak pull-down, Schmitt trigger) that drives en and enb, drawn by layout/sakbb_bias.py |
| sakbb_stage1 | circuits/sakbb_stage1.sp | vdd vss inp inn vbn out1 | nfet_01v8_lvt pair, nfet_01v8 tail, pfet_01v8 mirror with res_high_po degeneration |
| sakbb_stage2 | circuits/sakbb_stage2.sp | vdd vss out1 vbn out en enb | M6, sink, split MIM Miller branch with Mz, Mz's gate bias, and the power-down and wake switches with their two timing ramps |
| sakbb_ota | circuits/sakbb_ota.sp | vdd vss inp inn vbn out en enb | stage 1 and stage 2, and the gate that joins out to inp with ena low, drawn by layout/sakbb_ota.py |
| sakbb_opamp | circuits/sakbb_opamp.sp | vdd vss inp inn out ena | bias and core |
| sakbb_sk | circuits/sakbb_sk.sp | in inp out vss | R1 and R2 (res_high_po, four pieces each between two dummies), C1 (two units), C2, the pole's plate (cap_mim_m3_1), drawn by layout/sakbb_sk.py |
| sakbb | circuits/sakbb.sp | vdd vss in out ena | op-amp as a follower with the network, drawn by layout/sakbb.py as the macro |

R1 is 1 kOhm shorter than R2, because the 1 kOhm source of the bench and the mixer
completes it. C1 is two units of C2's plate, so that C1/C2 holds at 2 as drawn.

### The leaves as drawn

![sakbb_ota layout](doc/sakbb_ota_layout.png)

In the core (above) the Miller plates and Cg sit over the device rows, with their bottom
plates on met3 shielding the rows. From the bottom, Cb's four units lie over the sinks
(M7 in two halves with M8 between them), Cg and two units of Ca over the input pair and
the tail, and two more units of Ca over M6, Mz with a finger of M9 on either side, and
the load mirror with its end dummies. R3 and R4 sit between two dummies right of the
mirror, Rb and Rg right of the pair. Every net has a met3 bus on the left, labelled with
its flat name, and vdd and vss have a second bus on the right, joined by met4 straps, so
that every rail track is fed from both ends. The MIM top plates are on the nodes that the
schematics put first: out1 for Ca, b for Cb and g for Cg. inp, out, vbn, vdd and the
sinks' vss track run on to the left edge for the macro, and so do en and enb, which
enb's antenna diode meets just inside the edge. The power-down and wake devices sit in
one nfet and one pfet ring below Rb and Rg (the wake block, with the two timing ramps'
MOS capacitors), and the standby gate from out to inp with out1's pull-up sits above the
shield where inp enters.

![sakbb_sk layout](doc/sakbb_sk_layout.png)

The network (above) has the pole's plate, R1 and R2 (four equal pieces each) and C2 in
its bottom row. Each resistor's array ends in a dummy piece of its own length at either
side, tied to vss, so that every active piece etches like the others, and the schematic
does not list them because LVS drops a dummy with both ends on vss. C1's two units, each
the size of C2, sit above them. inp leaves on met3 at
the right edge, level with the core's inp entry in the macro. The top plates are on the
pole's node, mid and inp, so the bottom plates' capacitance to the substrate lands on vss
and on out, which the op-amp drives.

![sakbb_bias layout](doc/sakbb_bias_layout.png)

The bias generator (above) has the reference in eleven straight pieces over the diode,
which has a dummy at each end. The ena receiver's nfets share the diode's p-tap ring, to
its right, with the four long pull-down devices folded below them and the antenna diode
at the ena end. The reference's switch and the receiver's pfets sit in an n-well ring to
the right of the reference. ena leaves on the right edge. The other pins are on the left
edge, with vss where the diode's source rail meets the ring. The macro turns the cell
round so that this edge faces the core and the vss pin lands on the sinks' rail.

### The tracking nulling device

Mz sits between two Miller plates, out1 to node a (Ca) and node b to out (Cb), with a
res_high_po Rb holding a at vdd. Its channel therefore rests at vdd. Its gate is driven
from a pfet_01v8 diode whose source and well are on vdd and which carries a copy of the
bias current at M6's current density. VSG of Mz then equals VSG of M6 and Rz tracks
1/gm6. Rz·gm6 is 5.5 at ss_cold with a sigma of 0.15 over 30 seeds (opamp_rz, run on the schematic by `make mismatch`). M8 is
drawn inside M7's row and a finger of M9 on either side of Mz, in the same 15 um
fingers, because the ratio of M8 to M7 and the threshold of M9 against Mz set Rz·gm6.

Near the trough of a large output swing, a and b are pulled below vdd while the gate
stays put. Ca is twice Cb, so a and b move by only a third of out, and VSGz drops by
6.9 mV at ss_cold. filter_trough checks the loop there. The gate is fed from the diode
through 1 MOhm with 1.5 pF to vss, and Rb is short enough to bring a up in about 0.4 us,
so Mz conducts from the start of a supply ramp. doc/design_notes.rst has the details.

## Using it

sakbb needs ngspice, Magic (for the kit's device generators, the LEF and the antenna check), Icarus Verilog, and the SKY130 kit under
$PDK_ROOT, Python 3 with numpy, scipy and pytest (and matplotlib for `make datasheet`), a
Python with the klayout module ($PYTHON_EXE), and the sign-off tool `signoff`, which is
installed on the machine and is not part of this repository. Only a last line of SIGNOFF
PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is
on signoff/pending.

| Command | What it does |
|---|---|
| `make gds` | draws the three leaves and then the macro into build/gds/ (the GDS is never committed) |
| `make layout-png` | renders the layout of each leaf and of the macro into doc/ |
| `make sim` | runs the whole filter's benches at tt and prints their figures |
| `make views` | writes the macro's GDS, LEF abstract and extracted netlist into build/views/ |
| `make antenna` | Magic's antenna check on the macro's GDS, fails on any violation |
| `make test` | builds the GDS and the views, runs pytest and the antenna check, runs `signoff run` on the five configurations in signoff/, and prints signoff/pending |
| `make rails` | the core's branch currents at ff_hot (runs/currents.txt) and its rail table (doc/rails.rst) |
| `make wires` | the drawn leaves, and the macro, with wire resistance beside the capacitance-only runs, writes runs/wires.txt |
| `make wires-split` | filter_ac with wire resistance, split between the resistor heads and the network's wiring, writes runs/wires_split.txt |
| `make startup` | filter_startup from 1, 10 and 100 us ramps, writes runs/startup.txt |
| `make headroom` | THD at ss_cold about 0.90, 0.95 and 1.00 V, and the open-loop gains, writes runs/headroom.txt |
| `make crossings` | each block's shortest bench at the corners of sweeps/crossings.toml, writes runs/crossings.txt |
| `make mismatch` | 30 fixed seeds of offset, loop and Rz·gm6, writes runs/mismatch.txt |
| `make load` | filter_loop with 0.5 to 10 pF on out at the three corners, writes runs/load.txt |
| `make blocker` | in-channel distortion of the macro with and without a 4 MHz blocker, writes runs/blocker.txt |
| `make leakage` | the channel current of each device that holds off the supply with ena low, from the schematic, writes runs/leakage.txt |
| `make attempts` | the recorded attempts at the rows that stay out of reach, writes runs/attempts/ |
| `make datasheet` | every bench at tt, ss_cold and ff_hot on the macro and the leaves, offset and noise on the schematic, then writes doc/datasheet.md and its plots |

The testbenches are plain ngspice decks in benches/. Waveform measurements (THD from a
coherent record, single-bin DFT gain, -3 dB from an AC sweep) are in sakbb/measure.py,
with tests in tests/. sakbb/compare.py sets two records side by side for `make wires`.
tests/faults/ holds the planted faults that the sign-off runs apply to a copy of the
project: mz_bias_sink_tenth (M8 at a tenth of its W/L, in the schematic and the layout
script, fails phase_margin), network_c2_as_c1 (C2 drawn as two units like C1, in the
schematic and the layout script, which moves the model's corner near 0.92 MHz and fails
model_corner), miller_plates_swapped (Ca drawn with its plates the other way round,
fails lvs of sakbb_ota), macro_feedback_on_inp (the macro's feedback jumper dropped
onto the core's inp bus instead of inn, fails lvs of sakbb) and x_switch_left_out (the
switch between x and Rg left out, in the schematic and the layout script, fails standby
on the macro). sakbb has no synthesised logic, so it has no logic testbench or OpenROAD
flow. The ena receiver and the wake's timing are transistor circuits, run by
filter_standby, filter_wake and ena_receiver. sweeps/ holds the configurations of the crossing, mismatch and rail
runs, of the blocker run and the patches of the recorded attempts.

## Documents

- doc/design_review.rst: the faults found in the architecture, each with its fix and the run
  that covers it.
- doc/design_notes.rst: the failures met while sizing and drawing, with their causes and
  fixes, and the core's rail table.
- doc/datasheet.md: the datasheet, generated by `make datasheet`.
- signoff/pending: every row not met, with its best figure and reason, and every part not
  built yet.
