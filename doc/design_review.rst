Design review
=============

The architecture (sakbb architecture, all sections) was reviewed before any circuit
existed, by reading it against the specification and the kit's models, with hand
calculation. A second review of the architecture found three more cases (9 to 11). The
table keeps each failing case, its severity, the fix and the run that covers it. Runs
named as benches are in CI (``signoff run``) at tt, ss_cold and ff_hot on the schematic.
``make crossings`` is recorded in ``runs/crossings.txt`` and is not part of CI.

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
     - opamp_dc: Mz at VDS = 0 with VSGz within 16 mV of VSG6 at every corner (row
       mz_tracking). filter_loop at every corner. filter_function powers up from a
       supply ramp.
   * - 2
     - At ss_cold a long pfet needs VSG of 1.25 V or more, so out1 sits near 0.37 V and
       the pair leaves saturation inside the 0.8 to 1.1 V input range.
     - blocker
     - Short, wide pfets near weak inversion for M6 and the load, low-density vbn
       mirrors. The load is at L = 0.3 um for gain and M6 at 0.26 um for headroom (see
       the design notes).
     - opamp_dc at inp = 0.8 V and 1.1 V: the pair clears VDsat by 33.6 mV and the tail
       by 79.6 mV at ss_cold (rows pair_saturation, tail_saturation). thd at ss_cold, -58.0 dB,
       and ol_gain at ss_cold, 64.5 dB.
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
       (1.9321 MHz, see the design notes).
     - filter_ac at the three corners. ``make crossings``: 1.523 MHz slow and hot at
       1.62 V, 2.526 MHz fast and cold, both outside the window. The crossings of
       passives against transistors are not run yet.
   * - 5
     - The model's agreement fails if it takes the op-amp's input capacitance from an
       open-loop run or its output as a resistor after A(s).
     - major
     - Measure the follower's loading on inp and model the op-amp as gm1, Cc, Rz, gm6.
     - Not run yet. The model bench comes with the model.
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
     - opamp_offset over 30 fixed seeds: 1.17 mV sigma at tt.
   * - 8
     - Short pfets put the DC gain near 64 dB at ff_hot, close to the 60 dB row.
     - major
     - Gain from the long nfets and the degenerated load, pfets at L = 0.26 and
       0.3 um.
     - opamp_ol: 63.8 dB at ff_hot, 61.6 dB fast and hot at 1.62 V (``make
       crossings``).
   * - 9
     - At the tone's trough the output swing pulls Mz's channel below its fixed gate, Rz
       rises several times and the loop rings.
     - major
     - Ca twice Cb, and Mz's gate fed through 1 MOhm with 1.5 pF to node a.
     - filter_trough: a 20 uA load step at the trough rings 4.3 % at ss_cold (row
       trough_ringing). With the gate tied to the diode it rang at 8 MHz (scratch run).
   * - 10
     - The unity-gain frequency is budgeted at tt and never run at the crossings, where
       slow and hot at 1.62 V falls near 48 MHz by hand estimate.
     - major
     - UGF of 105 MHz at tt. opamp_ol and filter_loop run at the crossings.
     - ``make crossings``: 68.1 MHz and 78.8 degrees slow and hot at 1.62 V, 96.5 MHz
       and 69.9 degrees fast and hot at 1.62 V.
   * - 11
     - Most of the characterization datasheet has no bench (CMRR, PSRR, common-mode
       gain, output resistance, follower THD by .four), so every row can pass while
       it is missing.
     - major
     - Characterization benches at all three corners and a make target that writes the
       datasheet.
     - Not built yet, listed in ``signoff/pending``.
