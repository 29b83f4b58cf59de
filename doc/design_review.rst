Design review
=============

The architecture (sakbb architecture, all sections) was reviewed before any circuit
existed, by reading it against the specification and the kit's models, with hand
calculation. A second review of the architecture found three more cases (9 to 11). Cases
12 to 18 were found by running the landed circuits at the three corners with scratch
decks that are not part of the project, before the core was drawn, and by drawing it.
Cases 19 and 20 come from the last review of the drawn core, and case 21 from fitting
the system model. Cases 22 to 29 come from a review of the drawn core, the model and the
filter past its passband, with scratch runs that are not part of the project, and from
the review of the plan to draw every block. Cases 30 and 31 come from the same two
reviews and are covered by the drawn macro. Cases 32 to 40 come from the review of the
drawn core, the model and the filter past its passband, and are covered on the drawn
leaves and the macro. Cases 41 to 43 come from the review of the drawn leaves and the
plan for the macro's views, and are covered by the network's layout, ``make wires-split``
and the views. Cases 44 to 50 are the review's findings on the plan for power-down (its
findings 39, 41, 47, 48, 49, 51 and 52), covered by the drawn ena receiver, the core's
switches and the power-down rows on the macro. The table keeps each failing case, its severity, the fix and the run
that covers it. Runs named as benches are in CI (``signoff run``) at tt, ss_cold and
ff_hot, with the op-amp core extracted from its layout. ``make crossings``, ``make
mismatch``, ``make startup``, ``make headroom``, ``make load``, ``make blocker``, ``make wires-split`` and
``make attempts`` are recorded under ``runs/``, and ``make datasheet`` writes doc/datasheet.md. None of them is part of CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Mz between out1 and a single Cc rests at vdd - VSG6, so its gate would have to
       sit below vss. Mz stays off, Cc is open and the follower oscillates.
     - blocker
     - Split Miller branch. Rb holds Mz's channel at vdd, and its gate comes from a
       pfet diode at M6's current density with source and well on vdd.
     - opamp_dc: Mz at VDS = 0 with VSGz within 9.7 mV of VSG6 at every corner (row
       mz_tracking). filter_loop at every corner. filter_function powers up from a
       supply ramp.
   * - 2
     - At ss_cold a long pfet needs VSG of 1.25 V or more, so out1 sits near 0.37 V and
       the pair leaves saturation inside the 0.8 to 1.1 V input range.
     - blocker
     - Short, wide pfets near weak inversion for M6 and the load, low-density vbn
       mirrors. The load is at L = 0.3 um for gain and M6 at 0.26 um for headroom (see
       the design notes).
     - opamp_ol with the input at 0.8 V and 1.1 V (rows gain_low_input and
       gain_high_input, see case 13). thd at ss_cold, -57.8 dB, and ol_gain at
       ss_cold, 64.5 dB.
   * - 3
     - A loop broken at inn leaves the network's positive path closed, and the opened
       loop reads a gain margin of -6 dB for a stable follower.
     - major
     - Break at the op-amp output pin with a two-injection probe.
     - filter_loop at every corner, gain margin printed beside pm_deg. A 10 mV step
       into the filter overshoots by 4.08, 4.05 and 4.07 % at tt, ss_cold and ff_hot,
       against 4.06, 4.05 and 4.07 % for the network with an ideal follower (a scratch
       transient of the filter_ac circuit with a 1 ns step, not committed and not in
       CI).
   * - 4
     - The -3 dB window fails at the crossings of the ranges, and the locked corners
       leave a margin of a few tenths of a percent.
     - major
     - Limit of the untrimmed design. tt centred by simulation at all three corners
       (1.9318 MHz on the extracted core, see the design notes and case 18).
     - filter_ac at the three corners. ``make crossings`` (runs/crossings.txt) covers six
       crossings, including passives against transistors, and the window is missed at
       four of them. signoff/pending keeps the case with its figures.
   * - 5
     - The model's agreement fails if it takes the op-amp's input capacitance from an
       open-loop run or its output as a resistor after A(s).
     - major
     - The model bench measures the follower's loading on inp as Im(Y)/ω at 2 MHz,
       and models the op-amp as the nodes of its two-stage form (out1, a, b, out and
       vbn), fitted to open-loop runs of the core alone. The output is the node out of
       that form, so C1's current returns into the op-amp as it does on transistors.
     - model in ``signoff run``, row model_f3db: 0.25, 0.23 and 0.28 % at tt, ss_cold
       and ff_hot (``make datasheet``). The loading reads 75, 82 and 74 fF on the
       extracted core. Left out, the same fit at tt reads 2.037 MHz against 1.932 MHz
       on transistors (a scratch evaluation of the tt fit).
   * - 6
     - C1 drawn at 2.8 pF exceeds 3 pF at cap high.
     - minor
     - C1 drawn at 36 x 36 um, 2.61 pF at tt.
     - filter_ac prints C1: 2.93 pF at ss_cold (cap high), row feedback_cap.
   * - 7
     - Narrow degeneration resistors and devices written with m add offset, up to
       4.1 mV sigma.
     - minor
     - Degeneration 1.41 um wide, every matched unit a separate instance.
     - opamp_offset over 30 fixed seeds: 1.39 mV sigma at tt on the extracted core.
   * - 8
     - Short pfets put the DC gain near 64 dB at ff_hot, close to the 60 dB row.
     - major
     - Gain from the long nfets and the degenerated load, pfets at L = 0.26 and
       0.3 um.
     - opamp_ol: 63.9 dB at ff_hot, 61.6 dB fast and hot at 1.62 V (``make
       crossings``).
   * - 9
     - At the tone's trough the output swing pulls Mz's channel below its fixed gate, Rz
       rises several times and the loop rings.
     - major
     - Ca twice Cb, so a and b move by a third of out. Mz's gate was first fed through
       1 MOhm with 1.5 pF to node a. Case 12 moved that capacitor to vss.
     - filter_trough: a 20 uA load step at the trough rings 5.9 % at ss_cold (row
       trough_ringing). With the gate tied to the diode it rang at 8 MHz (scratch run).
   * - 10
     - The unity-gain frequency is budgeted at tt and never run at the crossings, where
       slow and hot at 1.62 V falls near 48 MHz by hand estimate.
     - major
     - UGF of 105 MHz at tt. opamp_ol and filter_loop run at the crossings.
     - ``make crossings``: the lowest UGF and phase margin in runs/crossings.txt hold
       with room (see the README).
   * - 11
     - Most of the characterization datasheet has no bench (CMRR, PSRR, common-mode
       gain, output resistance, follower THD by .four), so every row can pass while
       it is missing.
     - major
     - Characterization benches at all three corners, each with a project row that
       shows the block works, and ``make datasheet``, which writes doc/datasheet.md.
     - opamp_cmrr, opamp_psrr, filter_psrr, opamp_zout, opamp_four and filter_step
       in ``signoff run`` (rows cmrr, psrr_pos, psrr_neg, filter_psrr_pos,
       zout_follower, thd_follower, step_overshoot and step_settling).
   * - 12
     - From a 1 us supply ramp the follower oscillates for 6 to 18 us at every corner.
       Node a comes up slowly through Rb and Mz's gate follows it, so Mz stays off and
       the Miller branch is open. No bench looked at start-up.
     - major
     - Rb at 46 um (Rb·(Ca+Cb) near 0.4 us) and Cg returned to vss, so Mz conducts from
       the start. Attempts in the design notes.
     - filter_startup, row startup (10 us): 0.54 us at ss_cold. ``make startup``
       records 1, 10 and 100 us ramps (runs/startup.txt).
   * - 13
     - The pair's VDS shrinks as the input rises. At ss_cold with the input at 1.1 V the
       open-loop gain falls to 53.6 dB, and THD reads -48 dB with the common mode at
       1.00 V. pair_saturation and tail_saturation read device internals that an
       extracted netlist lacks.
     - major
     - Rows on the open-loop gain with the input at 0.8 V and 1.1 V replace them. Three
       attempts at more margin each cost another row (design notes), so the row is
       pending with its figure.
     - opamp_ol, row gain_high_input: 53.6 dB at ss_cold, pending. ``make headroom``
       records THD at ss_cold with the common mode at 0.90, 0.95 and 1.00 V
       (runs/headroom.txt).
   * - 14
     - Mz's gate bias is matched to the wrong device. The sink sets gm6, so Rz·gm6
       follows the M8:M7 ratio and the threshold of M9 against Mz, not M6's.
     - major
     - M8 drawn in M7's row in the same 15 um fingers and L, and M9 drawn between Mz's
       fingers in equal 15 um fingers.
     - ``make mismatch`` (runs/mismatch.txt): at ss_cold Rz·gm6 is 5.52 without
       mismatch, with a sigma of 0.21 over 30 seeds, and the phase margin's worst seed
       is 76.6 degrees.
   * - 15
     - ``sakbb.measure thd`` accepts a stated fundamental that is not the record's
       dominant tone, and ``sakbb.measure f3db`` takes the first point as the passband
       without checking that the sweep is flat there.
     - minor
     - Both refuse: thd when another bin is larger than the fundamental's, f3db when
       the gain strays by more than 0.5 dB over the sweep's first decade or the corner
       lies within a decade of its start.
     - tests/test_measure.py, in CI through pytest.
   * - 16
     - Once the core is drawn, a probe on its inner nets inside an included level
       (sakbb_opamp, sakbb) is not mapped to the extracted net, and reads of device
       internals fail.
     - major
     - opamp_dc and filter_trough place sakbb_bias and sakbb_ota (and the network) at
       deck level, and every inner net they read is labelled with its flat name in the
       layout. Rz·gm6 moved to opamp_rz, run on the schematic by ``make mismatch``.
     - opamp_dc and filter_trough in ``signoff run``.
   * - 17
     - With the layout key set, a fault that patches circuits/ alone no longer reaches
       the simulation, and nothing checked the drawing itself.
     - major
     - mz_bias_sink_tenth patches the layout script as well and rebuilds the GDS. A
       layout fault, miller_plates_swapped, draws Ca with its plates the other way
       round.
     - ``signoff run``: mz_bias_sink_tenth fails phase_margin, miller_plates_swapped
       fails lvs of sakbb_ota.
   * - 18
     - The -3 dB corner had 0.6 % of margin at each end on the schematic, and the drawn
       pair and wiring at inp add capacitance.
     - major
     - The network re-centred on the extracted core, R1 and R2 shortened by 0.97 %.
     - filter_ac on the extracted core: 1.6119 and 2.3811 MHz at ss_cold and ff_hot.
   * - 19
     - PSRR- of the whole filter is about -17 dB at 200 kHz and +2 dB at 2 MHz at tt,
       against about -60 dB for the bare follower, because C2 and the wire loads return
       to vss, the filter's signal reference.
     - minor
     - No change to the network. The datasheet gives PSRR for the op-amp and the
       filter, and states that vss must be the mixer's and the ADC's reference ground.
     - opamp_psrr and filter_psrr in ``signoff run``. ``make datasheet``: filter
       PSRR- of -16.6 dB at 200 kHz and +1.7 dB at 2 MHz at tt.
   * - 20
     - Rb puts a pole-zero doublet into the open loop. The first estimate gave a bump
       of 1.6 dB near 30 kHz. On the extracted core the gain rises 4.3 dB above its DC
       value near 110 kHz at tt (3.9 to 4.6 dB over the corners), which could leave a
       slow tail in the step response.
     - minor
     - None needed. The doublet lies where the follower's loop gain is near 69 dB.
     - filter_step in ``signoff run`` (row step_settling): a 100 mV step settles to
       0.1 mV in 0.52 to 0.77 us and stays there for the 60 us of the record. The
       open-loop plot of the datasheet shows the doublet.
   * - 21
     - Fitted node by node, the two-stage form put Cc near 3 pF and Rz near 0.7 kOhm,
       and the model's follower peaked by 4 % at 1 MHz, 2.1 % off the transistors'
       corner. M7's Cgd couples out into vbn, and the sink answers with gm7, which
       loads out like a picofarad below the bias node's pole. That current looks like
       Cb's, so the output's fit mixed them up.
     - major
     - The model bench adds a run with a test current into vbn, the form takes vbn as
       a node (M7's Cgd and gm7, the bias node's resistance and capacitance), and one
       fit over all runs follows the node-by-node guess, with Ca, Cb and Rb held at
       the values of their own KCL.
     - model: open_loop_misfit_db (the fitted A(jf) against the run, 10 kHz to
       100 MHz) of 0.27, 0.27 and 0.29 dB, and row model_f3db.
   * - 22
     - The sinks' 451 uA (tt) and 580 uA (ff_hot) returned through one 0.32 um met2 track
       fed from one end and one via2, 121 % of the via's rating at 90 C. With wire
       resistance extracted vss rose 12 to 16 mV, and the UGF at tt fell from 92.5 to
       83.7 MHz. The sign-off extracts capacitance only, so none of this showed.
     - major
     - Every rail on a bias-current path is a wide met2 track across its row, fed from
       both ends, with via arrays and a second vdd and vss bus joined by a met4 strap.
     - The rail table in the design notes (``make rails``): every element at 10 % of
       its rating or less at ff_hot, at most 1.8 mV from end to end. ``make wires``
       (runs/wires.txt): the supply current moves by 1.0 % or less, but the UGF and the
       phase margin move by up to 3.0 and 3.6 % through the core's device terminals,
       over the 2 % budget, and stay in signoff/pending.
   * - 23
     - Magic counts the met4 over a MIM's top plate as extra capacitance between the
       plates, which the kit's model already holds. With full contact coverage Ca and Cb
       read about 5 % high, and C1 would read 0.12 to 0.15 pF high and fail its 3 pF row
       at cap high.
     - blocker
     - Every top plate is strapped by narrow met4 (the generator's ccov of 5). The
       excess that remains is stated beside the figures that it moves.
     - One 25 um unit extracted alone (a scratch extraction): 5.94 fF of excess (0.47 %) against 55.3 fF at full
       coverage. feedback_cap in ``signoff run signoff/sakbb_sk.toml``.
   * - 24
     - 54 % of the core's 28,621 um2 held only straps and tracks, and 133 um met4 straps
       crossed the device rows.
     - minor
     - The plates sit over the device rows, and no met3 runs under a plate but its own.
     - The area, printed by layout/sakbb_ota.py and by lvs: 12,505 um2.
   * - 25
     - The load mirror had no end dummies, R3 and R4 sat 95 um from the mirror, M8 was an
       island at the end of M7's row, and the rings' horizontal sides were on li.
     - minor
     - End dummies on the mirror, R3 and R4 between two dummies beside it, M7 in two
       halves with M8 between them, every ring strapped on met1 all round.
     - offset_sigma in ``signoff run``.
   * - 26
     - The response stopped falling near 40 MHz and climbed to -39.1 dB near 170 MHz,
       where an ADC's clock and alias bands sit, because C1 carries the input to the
       output, whose impedance rises. function_rejection looks at 10 MHz only.
     - major
     - A pole ahead of the network: R1's first piece with one 25 um plate to vss, near
       12 MHz. The network was centred again with it in place.
     - Project row stopband (filter_stopband): at most -50 dB from 40 MHz to 1 GHz at
       every corner.
   * - 27
     - filter_ac read C1 through a device-internal probe. Once the network is drawn its
       devices are renumbered, the probe fails, and a failed probe voids filter_ac with
       f3db in it.
     - blocker
     - filter_ac reads the output alone. C1 is read from the drawn network's ports, in a
       bench of the network alone.
     - feedback_cap (network_ac) in ``signoff run signoff/sakbb_sk.toml``.
   * - 28
     - C1 as Im(Y)/w at the out port reads 1.81 to 1.86 pF for 2.62 pF at 2 MHz, so a row
       on it could never fail. network_c2_as_c1 patched circuits/ alone and would stop
       reaching the simulation once the network is drawn.
     - major
     - network_ac drives out and reads the current into in and inp, both held at AC
       ground, at 10 kHz, where C1 alone carries it. The fault patches the layout script
       too and rebuilds the GDS.
     - feedback_cap; network_c2_as_c1 fails model_corner in ``signoff run``.
   * - 29
     - The bias diode's gm/ID is about 16/V, so each mV of vss between it and the sinks
       moves every mirror by about 1.6 %.
     - minor
     - The diode's source is sakbb_bias's vss pin, which the macro turns to face the
       core and lands on the end of the sinks' source rail, the one point where they
       meet.
     - The rail table (``make rails``): every source on the sinks' track within
       0.404 mV of the tie at ff_hot. With the bias generator's own 0.16 mV and the
       0.03 mV of the link to the core, the diode's and the sinks' sources are within 0.41 mV of
       each other. ``make wires`` on the macro: supply current within 0.91 %.
   * - 30
     - The -3 dB margin rested on which bus ran beside inp: 9.4 fF from inp to the vbn
       bus. Removing only that coupling raised the corner by 0.61 % at ss_cold and
       0.77 % at ff_hot, all of the margin left.
     - major
     - In the core inp runs between the vss bus and the rows, and it enters the core
       from the left edge between the pair's vss track and a vss shield, away from vbn
       and out. The network abuts it across a 2 um gap.
     - f3db on the whole extracted macro in ``signoff run signoff/sakbb_top.toml``
       (locked): 1.9323, 1.6094 and 2.3845 MHz.
   * - 31
     - signoff/sakbb.toml sees the leaves without the wiring between them, and
       sakbb_top sees it. A 40 um inp track between the cells would move the corner by
       about 0.78 % at ff_hot, against 0.74 to 0.79 % of margin, so a network centred on
       one configuration would fail f3db in the other. The whole filter's other rows
       would also lose the top level's wire load.
     - major
     - The network's inp meets the core's through one via2 in the gap. The network is
       centred midway between the two configurations. startup, thd, step_overshoot and
       stopband run on the macro as well. phase_margin stays on the leaves, because the
       loop can't be broken inside the extracted macro.
     - f3db in both configurations: 0.59 and 0.65 % inside the window on the macro,
       0.61 and 0.63 % on the leaves, so the wiring between the cells is worth about
       0.25 fF on inp. The four project rows in ``signoff run
       signoff/sakbb_top.toml``.
   * - 32
     - PSRR+ of the filter was -25 dB at 2 MHz and about 0 dB near 100 MHz, with a peak
       above 0 dB near 150 MHz, and the datasheet stopped at 2 MHz.
     - minor
     - filter_psrr sweeps both supplies to 200 MHz. The datasheet plots PSRR+ and PSRR-
       and asks for a filtered analog vdd, with vss as the shared signal reference.
     - filter_psrr on the macro in ``make datasheet``: PSRR+ peaks at +1.79, +2.18 and
       +1.80 dB near 150 to 160 MHz, PSRR- at +2.25 to +2.28 dB near 2 to 3 MHz.
   * - 33
     - After the input was held at 0 V for 5 us and returned, the output overshot by
       about 0.2 V and took 1.4 to 1.7 us to settle to 0.1 mV, and no bench showed it.
     - minor
     - filter_overload holds the input at 0 V and then at vdd, and prints the overshoot
       and the settling for each. The datasheet states them.
     - Project rows overload_recovery_low and overload_recovery_high (at most 2.5 us)
       in ``signoff run`` on the leaves and on the macro: 1.10 to 1.70 us. After the
       hold at vdd the output rings near 130 MHz at tt and ff_hot before it settles
       (design notes).
   * - 34
     - The phase margin fell to about 56 degrees with 5 pF and 45 degrees with 10 pF at
       ff_hot, and the datasheet gave no load but 2 pF.
     - minor
     - The datasheet tabulates the phase margin against the load from 0.5 to 10 pF.
     - ``make load`` (runs/load.txt): 51.1 degrees at 5 pF and 41.1 degrees at 10 pF
       at ff_hot, on the extracted leaves.
   * - 35
     - model_f3db could not see an error in the op-amp's model: an ideal op-amp with the
       measured loading came within about 1 % of the transistors, and the model's
       open-loop phase was 8 to 10 degrees off near 100 MHz.
     - major
     - The form gains the stage 1 mirror's pole, and the open-loop output weighs more in
       the fit. Project rows hold the fitted A(jf) to the op-amp's run from 10 kHz to
       50 MHz and the model's noise to filter_noise.
     - Rows model_open_loop_magnitude (0.043 dB at worst against 0.1), model_open_loop_phase
       (0.69 against 1.5 degrees) and model_noise (0.34 against 2 %) in ``signoff run``.
       pytest: an ideal op-amp and one with twice the GBW fail them on a saved tt run.
   * - 36
     - The starting fit of the output node took in the run with a current into vbn,
       which pulled Cb to 2.57 pF against 3.0 pF drawn and wired, and Ca, Rz and gm1
       followed.
     - minor
     - Only the bias node takes that run. The other nodes start from the drive and load
       runs alone.
     - pytest on the saved tt run: Ca and Cb within 2 % of the drawn plates (5.758 and
       2.873 pF against 5.714 and 2.820 pF).
   * - 37
     - With the 4 MHz blocker the in-channel distortion at ss_cold is worse than for the
       tone alone, so the blockers do add something, and the model dropped HD4 and HD5.
     - minor
     - The model carries HD2 to HD5. The transistors' in-channel distortion with and
       without the blocker is recorded and stated beside the model's SNDR.
     - The model bench prints hd2_db to hd5_db. ``make blocker`` (runs/blocker.txt) on
       the macro: 58.07 dB for the tone alone and 57.35 dB with the blocker at ss_cold,
       against the model's 56.90 dB with noise.
   * - 38
     - The datasheet said that finite gain moves the corner by less than 0.3 %.
     - minor
     - The sentence is corrected from the runs.
     - The model bench prints the move against an ideal op-amp with the same loading:
       +0.76 to +0.84 % in the model and +1.01 to +1.14 % on the transistors.
   * - 39
     - The model's tests missed a doubled or sign-flipped gain error and a doubled c_in
       or c_mid.
     - minor
     - Closed-form cases with finite gain and with c_in and c_mid in place.
     - pytest (tests/test_model.py). Each of the four slips, planted in a scratch copy of
       sakbb/model.py, failed them.
   * - 40
     - The offset and noise rows ran on the extracted core, while the specification
       states them on the schematic, and the documents did not say so.
     - minor
     - The datasheet says so and gives the schematic's figures beside the drawn ones.
     - ``make datasheet`` runs opamp_offset and filter_noise on the schematic too.
   * - 41
     - R1 and R2 were four 0.35 um pieces each with no dummy at either end of their
       array, so the two outer pieces etch unlike the inner ones, an offset of the
       corner that no extraction shows, against 0.56 to 0.62 % of margin.
     - major
     - One dummy piece of the same length at each end of each array, both heads tied
       to vss, and the network centred again with them in place.
     - layout/sakbb_sk.py draws six pieces an array. LVS of sakbb_sk and of the macro
       passes with the dummies dropped, and the macro's f3db (locked) read 1.9351,
       1.6118 and 2.3878 MHz in ``signoff run signoff/sakbb_top.toml`` (1.9352, 1.6120
       and 2.3877 MHz once case 49's gate was in and the network centred again).
   * - 42
     - With wire resistance extracted, f3db moved by -0.37 to -0.44 % at the three
       corners (runs/wires.txt), for a reason not known.
     - major
     - Split the rc netlist of filter_ac and centre on the share that silicon would
       show.
     - ``make wires-split`` (runs/wires_split.txt) on the macro and the leaves: the
       resistor heads, which the kit's model already holds, give -0.29 to -0.35 % and
       the network's wiring -0.09 to -0.11 %. The network is centred on the corner
       without the heads (1.9333, 1.6105 and 2.3850 MHz on the macro with case 49's
       gate in place).
   * - 43
     - A Magic LEF obstructs no layer that the macro leaves empty, so a chip's met5 grid
       and routes may cross C2 (inp), C1 (mid) and Cg (g). Without fill-block the kit's
       fill generator fills over them. vdd and vss get no USE POWER or GROUND unless
       their ports say so.
     - major
     - The LEF obstructs met5 over the macro but for pads above vdd and vss, fill-block
       over the macro, and vdd and vss ports with use power and ground.
     - ``make views`` writes the LEF with vdd and vss as met5 pads and every layer
       obstructed elsewhere; signoff's lef check passes on it; tests/test_views.py
       checks the ports and their USE. The met5 fill-block (117/4) is drawn. The
       fill-blocks of met1 to met4, diffusion and poly are not, because the sign-off's
       extraction reads them as obstructions and loses the wires' coupling. That part
       stays open in signoff/pending.
   * - 44
     - In a power-down stand-in with vbn at vss and Cg left charged, g rests at 1.1 to
       1.55 V, Mz is off when the bias returns and the output rings for 3.4 to 3.6 us
       (the review's finding 39).
     - minor
     - ena low pulls g to vss, and g stays there through the first step of the wake,
       while out1 falls and node a recovers.
     - wake on the macro (``signoff run signoff/sakbb_top.toml``): 1.27, 1.56 and
       1.12 us at tt, ss_cold and ff_hot against 2 us, in ``make datasheet``
       (build/datasheet/macro/sim.log).
   * - 45
     - With g at vss, Rg (about 0.9 MOhm) hangs g from the gate diode M9, which then
       draws (vdd - VSG9)/Rg, 1.09 uA at tt and 1.59 uA at ff_hot, over the 1 uA
       budget (finding 41).
     - major
     - A transmission gate between x and Rg, open with ena low. Rg carries no current in
       operation, so the gate leaves VSGz at VSG9.
     - standby on the macro: 0.32, 0.24 and 1.02 nA at the three corners, the larger of
       ena low and ena let go (same run). The planted fault x_switch_left_out (the gate
       left out of the schematic and the layout script) reads 49 to 89 uA in
       ``signoff run signoff/sakbb_top.toml``, because the wake's bypass then ties M9
       straight to the grounded g, and is caught by standby.
   * - 46
     - ena ends on small gates and a chip's route to it may be long, and a LEF with no
       antenna values lets the chip's router leave it unprotected (finding 47).
     - minor
     - The kit's pw2nd antenna diode at the receiver, which the pin meets first, and a
       second one on enb inside the core, whose long line ends on one small gate.
     - ``make antenna`` finds no violation on the macro (it found enb's line at a ratio
       of 612 against 400 before the second diode). The LEF's ena pin carries
       ANTENNAGATEAREA and ANTENNADIFFAREA (tests/test_views.py).
   * - 47
     - After ena rises g climbs through Rg·Cg and is within 30 mV of rest only after 4.9
       to 5.6 us, a lone pfet between x and Rg is off at ss_cold, and phase_margin's AC
       run cannot see either (finding 48).
     - major
     - The x switch is a transmission gate. The wake runs in three steps timed by two
       ramps of the bias current: g held at vss, then taken to x past Rg, then left on
       Rg. The wake row counts the filter awake only once g is within 30 mV too.
     - wake on the macro, where g is within 30 mV after 1.27, 1.56 and 1.12 us and out
       within 10 mV after 1.04, 1.21 and 0.89 us (same run).
   * - 48
     - The reference's series pfet holds the whole supply in standby, and at L of
       0.15 um the width it needs leaks about 1.1 uA at ff_hot (finding 49).
     - major
     - Every device that holds off the supply with ena low has L of 0.26 um or more, and
       the design notes list each one's channel current at ff_hot.
     - standby at ff_hot, 1.02 nA on the macro. ``make leakage`` (runs/leakage.txt)
       gives 7.1 pA for the reference's switch and 0.88 nA for the whole filter at
       ff_hot, on the schematic.
   * - 49
     - Held at vss in power-down, out stores the whole common mode on C1 and overshoots
       to 1.28 to 1.49 V at wake (finding 51).
     - minor
     - A small transmission gate joins out to inp with ena low, and the network is
       centred again with its capacitance on inp.
     - out rests at 0.950 V in standby (filter_standby, out_low_v). The wake's excursion
       is stated in the datasheet: out dips by 617 to 826 mV for a few tens of
       nanoseconds, below its rest and not above it, because the sink comes up with the
       tail while out1 still sits at vdd (design notes, power-down and wake). f3db on
       the macro is 1.9352, 1.6120 and 2.3877 MHz with the gate in place.
   * - 50
     - Separate inverters in each cell switch apart on a slow edge and a floating ena
       leaves them conducting (finding 52).
     - minor
     - One Schmitt receiver with a weak pull-down in the bias generator, which the pin
       meets first, drives en and enb to the core.
     - wake with the 1 us edge through 10 kOhm (above); standby with ena's driver let go
       (0.32, 0.24 and 1.02 nA); ena_receiver on the drawn bias generator gives rising
       thresholds of 50 to 60 % of vdd, falling ones of 31 to 44 % and 136 to 461 mV of
       hysteresis (rows ena_high_level, ena_low_level and ena_hysteresis).
