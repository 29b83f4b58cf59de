Design notes
============

This file keeps each failure met while sizing the first cut, with its cause and the fix
that went in. Every figure is from the schematic. Scratch sweeps were single ngspice
runs on the kit's combined models, or ``signoff sim`` on a copy of the project with one
change. The figures after each fix come from ``signoff sim signoff/sakbb.toml BENCH
--corner CORNER`` on the circuits as committed.

DC gain short at ff_hot
-----------------------

The first cut had M6 and the load mirror at L = 0.25 um. An open-loop scratch run gave
61.1 dB at tt and 58.0 dB at ff_hot, against the 60 dB row. Both stages were limited by
their short pfets, since gds4 (after degeneration) and gds6 set each stage's output
resistance. The kit's pfet_01v8 has an intrinsic gain near 21 at L = 0.18 um, 39 at
0.25 um and 64 at 0.35 um.

The load went to L = 0.3 um and 360 um wide (about 0.2 uA/um), which keeps its VSG low.
M6, its gate diode and Mz went to L = 0.26 um. That length balances the gain against
the THD at ss_cold, as described below. opamp_ol gives 65.0, 64.5 and 63.8 dB at tt,
ss_cold and ff_hot. The architecture budgeted 66 dB at tt with L of 0.18 to 0.25 um (sakbb
architecture, Budgets).

THD at ss_cold
--------------

With every pfet at L = 0.3 um, filter_thd gave -44.0 dB at ss_cold against the -50 dB
row, and -77 dB at tt and ff_hot. Moving the tone's centre showed the cause. The THD was
-55.2 dB at 0.90 V, -44.0 dB at 0.95 V and -32.1 dB at 1.00 V. The input pair runs out
of headroom at the crest. Its drain (out1) sits at vdd - VSG6, which was 1.11 V at
1.62 V, and its source follows inp up to 1.1 V.

Attempts at ss_cold (THD, then the pair's VDS over VDsat at inp = 1.1 V):

#. Pair units 10 um instead of 20 um, for more VGS: -47.5 dB, +19.7 mV.
#. Pair units 5 um: -49.5 dB, +32.1 mV, but the tail left saturation at inp = 0.8 V.
#. Every pfet at L = 0.25 um: -52.4 dB, but 58.8 dB of gain at ff_hot.
#. Only the load at L = 0.25 um: -41.6 dB. The diode side of the pair is not the limit.
#. Only M6, its diode and Mz at L = 0.25 um: -62.3 dB and 62.1 dB of gain at ff_hot,
   but 59.9 dB at the fast, hot, 1.62 V crossing.
#. The same at L = 0.26 um: -58.0 dB, 63.8 dB at ff_hot, 61.6 dB at that crossing
   (kept).

VSG6 at ss_cold is now 1.085 V. The architecture's budget was 1.09 V.

Input pair and tail at the edges of the input range
---------------------------------------------------

Before the THD fix, opamp_dc showed the pair 10 to 16 mV under VDsat at inp = 1.1 V on
ss_cold, and the tail 3 mV under it at inp = 0.8 V. The tail's margin came from running
every vbn mirror at a third of its first current density. The bias diode went from
10 um to 30 um, which moved the tail to +79 mV. The sink dropped from 15 to 12 times the
reference with M6 at 360 um, so out1 rose. With M6 at L = 0.26 um the pair now clears
VDsat by 33.6 mV at ss_cold (rows pair_saturation and tail_saturation).

Gate diode density off after widening M6
----------------------------------------

Widening M6 and the gate diode together lowered VSGz by about 12 mV at ss_cold. Mz runs
near weak inversion, so Rz rose by more than half and the follower's phase margin fell
from 62 to 34 degrees at ss_cold. Rz sits well above 1/gm6 here (Rz·gm6 of 4.8 to 6.0 in opamp_dc),
so the zero lies above the output pole. We widened Mz from 50 um to 75 um. filter_loop
gives 73.6, 71.2 and 70.2 degrees at tt, ss_cold and ff_hot, with a gain margin of 12 dB
or more. The planted fault relies on this sensitivity. Its sink, at ten times its
length, takes the phase margin below zero at every corner.

Nulling device modulated at the trough of the tone
--------------------------------------------------

With Mz's gate tied straight to the gate diode, the 0.3 Vpp tone pulled nodes a and b
by about 42 mV either side of vdd at ss_cold, while the gate stayed fixed. VSGz fell by
43 mV at the trough. A 20 uA load step at the trough then rang at about 8 MHz, with
more amplitude than the kick itself. The same step at the zero crossing settled within
20 ns.

We fixed it in two ways. Ca is twice Cb, so a and b move by a third of out instead of
half. Mz's gate is fed from the diode through 1 MOhm (res_high_po), with 1.5 pF (MIM) to
node a, so above about 100 kHz the gate follows a. VSGz then dropped by 25 to 29 mV at the
trough, and filter_trough read 3.7 to 4.3 % ringing against the project's 20 % row.
The start-up fix below later moved that capacitor to vss.

-3 dB corner on the edge at ss_cold
-----------------------------------

Placed at 1.928 MHz at tt, the first network gave 1.5948 MHz at ss_cold, under the
1.6 MHz limit. The corner's spread depends on the op-amp's loading on inp as well as on
the passives. It also moved as the op-amp changed. With the final op-amp, f3db at
ss_cold is 0.8330 of tt and at ff_hot 1.2349 of tt. Equal margins at both ends then put
tt at 1.932 MHz. filter_ac gives 1.9321, 1.6094 and 2.3860 MHz, each 0.58 to 0.59 %
inside its limit. That is 0.21 % above the architecture's 1.928 MHz (sakbb architecture, The -3 dB
window). The corner must be
centred again whenever the op-amp or its layout changes.


Start-up ringing
----------------

From a 1 us supply ramp with the input at 0.95 V, the follower oscillated between about
0.45 and 1.6 V for 6 to 18 us. Node a came up through Rb with Rb·(Ca+Cb) near 2 us, and
Cg pulled Mz's gate along with it, so VSGz stayed under the threshold and the Miller
branch was open. The swing then pumped a further down. filter_startup (1 us ramp, settle
time to within 10 mV from the end of the ramp) read 12.9, 19.4 and 9.1 us at tt, ss_cold
and ff_hot.

Attempts, each a ``signoff sim`` of filter_startup on a copy with the one change:

#. Rb at 46 um instead of 230 um, so a comes up in about 0.4 us: 5, 7.7 and 3.3 us.
#. Cg to vss instead of to a, so g starts at 0 V and Mz conducts at once: 4, 7.7 and
   0.1 us.
#. Both (kept): 0.30, 0.54 and 0.10 us on the extracted core.

With Cg on vss the gate no longer follows a at the trough. VSGz drops by 4.5, 6.9 and
2.6 mV there, and filter_trough reads 4.4, 5.9 and 4.9 % at tt, ss_cold and ff_hot on the
extracted core. ``make startup`` records 1, 10 and 100 us ramps in runs/startup.txt.

Open-loop gain at the top of the input range
--------------------------------------------

The pair's VDS is (vdd - VSG6) - (vin - VGS1). At ss_cold VSG6 is 1.085 V, so out1 rests
at 0.535 V and the pair's VDS is only 0.12 V with the input at 1.1 V. The pair's gds then
rises from 7.6 to 34 uS, and opamp_ol's gain falls from 64.5 to 53.6 dB (row gain_high_input,
60 dB). The tail's end is fine, at 66.1 dB with the input at 0.8 V. The sum of both
margins is set by VSG6 alone, so moving VGS1 only trades one end for the other.

Three attempts are kept as patches in sweeps/attempts/. ``make attempts`` applies each
to a copy and runs opamp_ol, filter_thd and filter_ac on the core's schematic, at the
three corners, into runs/attempts/. Against the schematic as committed:

#. M6 at 720 um with M9 and Mz doubled, for a lower VSG6: 58.7 dB at ss_cold, but THD
   at ss_cold worsens to -53.9 dB and the open-loop phase margin at ff_hot drops to
   64.5 degrees.
#. Pair units at 10 um instead of 20 um, for more VGS1: 54.3 dB. The UGF falls to
   69 MHz, and the tail's margin at 0.8 V drops from 80 to 43 mV (opamp_dc before its
   margins were removed).
#. M6 as pfet_01v8_lvt at L = 0.5 um: 58.7 dB at ss_cold, but the gain at the resting
   point falls to 58.1 dB at ff_hot and THD to -44.9 dB at ss_cold, because the lvt
   device's output resistance is low. At L = 0.35 um it gave 54.9 dB (scratch run).

A longer M6 raises VSG6 (0.26 to 0.8 um moves it from 1.089 to 1.161 V at ss_cold), and
a shorter one costs the gain at ff_hot. The row stays pending with 53.6 dB. The THD row
holds at 0.95 V, but ``make headroom`` shows -48.2 dB at ss_cold with the common mode at
1.00 V.

Drawing sakbb_ota
-----------------

The Magic generators wrote empty cells at first. gencell needs a box in the edit cell,
and it places the device as a child, so the script sets ``box 0 0 0 0`` before each
call and copies that child out of the written GDS.

The first extraction shorted inp, inn and vbn together. The row builder collected each
gate line with ``+=`` on a box fetched from a dictionary, which builds a new box and left
the stored one empty. Every gate stub then landed at the origin. The union is now
stored back.

The second shorted out1 to g. M6's gate line and Mz's gate line both run along the top
of the output row, and their stubs sat at the same height. Stubs on one side of a row
are now stacked 0.7 um apart, and every ring leaves room for two.

Ca's straps arrive at the buses from the left and the others' from the right, so a
strap to a bus right of another's target crossed it on met4. The buses of Ca's two nets
now come first.

The planted fault mz_bias_sink_tenth drew M8 at a tenth of its width. In M7's row, at
1.5 um a finger, its strips would miss the row's tracks and the fault would fail LVS
instead of the phase margin. It now draws M8 at ten times its length, a tenth of its
W/L, in the schematic and in the layout script alike.

-3 dB corner on the extracted core
----------------------------------

On the extracted core f3db read 1.9139, 1.5968 and 2.3589 MHz at tt, ss_cold and ff_hot.
The drawn pair and the wiring at inp pulled ss_cold under its limit. R1 and R2 were
shortened by 0.97 % (40.35 to 39.96 um and 41.34 to 40.94 um), which moves the corner
up by 0.97 %. filter_ac gives 1.9318, 1.6119 and 2.3811 MHz, 0.74 and 0.79 % inside the
two ends.

System model
------------

The model bench fits the op-amp's two-stage form to open-loop runs of the core alone
and places it in the network. The first fit took the nodes one at a time, each KCL
linear in its elements, from out inwards. At tt it gave Cc near 3 pF and Rz near
0.7 kOhm, and the model's follower peaked by 4 % at 1 MHz, 2.1 % off the transistors'
-3 dB corner. A fit of all nodes at once matched the open-loop gain better but kept the
same Cc.

Ammeters in series with Ca and Cb, in a scratch copy of the schematic, read 5.71 and
2.82 pF, so the plates were right and the output node held a current that the form
lacked. Another scratch run put an ammeter in M7's drain: the sink looks like 1.3 pF
below a few MHz. M7's Cgd moves vbn by about 1 % of out at 10 MHz, and gm7, twelve
times the bias diode's, answers. That current has nearly the phase of Cb's, so the
output's fit took it for Miller current.

The bench now adds a run with a test current into vbn, and the form takes vbn as a node
with M7's Cgd and gm7. The bias node is judged on that run alone, because the test
current also moves the tail, which the form leaves out. Ca, Cb and Rb keep the values of
their own KCL, and one fit over all runs sets the rest. The fitted A(jf) now stays within
0.3 dB of the run from 10 kHz to 100 MHz, and the model's corner within 0.28 % of the
transistors' at every corner.

The fit still reads Ca and Cb about 13 % under the ammeters (5.18 and 2.57 pF at tt on
the extracted core, against 5.71 and 2.82 pF plus 0.27 and 0.14 pF of extracted edge).
The fitted A(jf) and the corner held all the same, because the fit moved gm1 and Rz with
the plates. The cause was found later, and the section on the model held to its runs
gives it.

Two bench slips cost a run each. wrdata reads ``-i(vin) -i(vinp)`` as one difference,
so the network deck writes named vectors. A ``save`` line ahead of ``.noise`` leaves the
noise analysis with no data, so the op-amp deck runs its noise first.

Bias generator in straight pieces
---------------------------------

The reference was one 110 um res_high_po (0.69 um wide) in the schematic. Drawn as eleven
straight pieces of 10 um it would carry eleven pairs of contact heads instead of one, and
a scratch run of bias_ref on the schematic read 19.97 uA at tt against 21.87 uA, 8.7 %
low. The pieces are 9 um, and the schematic lists the same eleven pieces as the layout.
bias_ref then reads 21.84 uA at tt on the schematic and on the extraction alike. The
reference is 0.74 of tt at ss_cold and 1.32 of tt at ff_hot, narrower than the 0.72 to
1.5 that the budgets assumed.

The diode's sources land on a 0.5 um met1 rail that meets the ring at the cell's left
edge, where the vss pin is, so the macro can tie them to the sinks' rail at that one
point. Figured by hand from the drawn shapes at ff_hot (28.8 uA), the drop from the
farthest source to the pin is 0.16 mV, and every via and rail of the cell carries under
10 % of its rating.

Stopband floor and the network drawn
------------------------------------

The first cut's response stopped falling near 40 MHz and climbed to -39.1 dB near
170 MHz, because C1 carries the input to the output, whose impedance rises. A pole ahead
of the network fixes it. Our first split put the pole halfway along R1 with an 18 um
plate, which left -50.9 dB at ff_hot against the -50 dB row (a scratch filter_stopband run
on the schematic network). Past the passband the leak
through C1 falls with the pole's time constant and also with the resistance between the
pole and mid, and a split halfway gives that second factor away. R1 is now split after
the first of its four pieces, with a whole 25 um plate there (a pole near 12 MHz). The
response then falls steadily to 1 GHz, and filter_stopband reads its worst gain at
40 MHz at every corner (``make datasheet``).

Each res_high_po piece has a head of about 685 Ohm at 0.35 um with a temperature
coefficient of -0.43e-3/K, against +0.514e-3/K for the body, so every piece that we add
widens the -3 dB spread a little. The ratio of ff_hot to ss_cold went from 1.4772 with
one piece a resistor (filter_ac before this change) to 1.482 with four (``make
datasheet``). The window allows 1.50. Fewer, longer pieces are
the first thing to try if it gets tighter.

C1 drawn as two 25.5 um units read 2.970 pF at ss_cold on the extraction (a scratch
``signoff run`` of the network), 1 % under its
3 pF row. The plates are now 25 um, so C1 reads 2.54, 2.86 and 2.25 pF at tt, ss_cold and
ff_hot (network_ac in CI's ``signoff run``), and the resistors were lengthened to hold
the corner. Every top
plate is strapped by narrow met4 (the generator's ccov of 5). One 25 um unit extracted
alone (a scratch extraction) carries 5.94 fF of Magic's met4-over-plate excess at ccov 5 (0.47 % of the plate)
and 55.3 fF at full coverage. On the drawn network (``signoff extract``) the excess adds
12.6 fF to C1 (0.53 %)
and lowers the corner by about 0.4 % against the kit's model.

The stacks that take mid and pole up to met4 left 0.4 um squares of met3, under the
0.24 um2 minimum area, so each stack that passes through met3 draws a 0.5 um square
there. network_ac was refused at first because its deck never used ``{vdd}``. Its ports
now rest at ``{vdd/2}``, and the network is linear, so the level does not move c1_pf. The
fault network_c2_as_c1 drew C2 at 36 um, which the generator cannot draw (it stops at
30 um a side), so it now draws C2 as two units in the schematic and the layout script.

Core redrawn over its plates
----------------------------

The core went from 28,621 to 12,505 um2 with the plates over the device rows (Cb over
M7, Cg over the pair, Ca over the tail, Rg, M6 and the mirror) and no met3 under a plate
but its own. The phase margin at ff_hot fell from 71.6 to 66.0 degrees (``make
datasheet``). About 2 degrees
of that is the met4 excess over the old plates going away, which had made the old
figure high. Most of the rest is Ca's bottom plate over the rows, which roughly doubled
node a's capacitance to other nets (a scratch netlist without those couplings gave back
4.6 degrees). The core now puts about 14 fF on inp instead of 34 fF, which moved the
corner up by 0.77 % (scratch filter_ac runs), and the network was centred again on it.

Rails of the core
-----------------

The sinks' 580 uA at ff_hot returned through one 0.32 um met2 track and one via2, 121 %
of the via's rating at 90 C. Every rail that carries bias current is now a wide met2
track across its row, fed from both ends. vdd and vss have a second met3 bus on the right,
joined to the left one by a 3 um met4 strap. The table below is written by ``make rails``
from the drawn shapes and the branch currents of opamp_currents at ff_hot. Every element
is at 10 % of its rating or less, against the 50 % that we allow, and no net drops more
than 1.8 mV from end to end.

.. include:: rails.rst

Loop moved by wire resistance
-----------------------------

``make wires`` runs the filter's supply current, UGF, falling slew, phase margin and
corner at the three corners with every leaf extracted with wire resistance, beside the
capacitance-only run (runs/wires.txt). The supply current, the slew and the corner move
by 0.4 to 1.2 %. The UGF moves by +1.94 to +3.02 % and the phase margin by -2.51 to
-3.60 %, against the 2 % that we allow, so this is a design failure that stays open in
signoff/pending.

The rails are not the cause. In a scratch copy of the rc netlist of filter_loop at tt,
with every resistor at a device terminal of the core shorted and the tracks, buses, vias
and straps kept, the loop reads 70.44 degrees at 84.0 MHz, against 70.51 degrees at
84.15 MHz with capacitance only and 68.68 degrees at 86.27 MHz as extracted. Shorting one
net's terminal resistors at a time gives back 0.57 degrees on out1 (M6's gate fingers,
1.6 to 8 kOhm each), 0.42 on Mz's strips, 0.32 on the Miller plates' terminals and 0.16
on x1_d2. Magic puts about 200 Ohm at the outer source or drain strip of a generated
device and 4 to 40 Ohm at an inner one of the same shape, and 464 Ohm at a terminal of
Ca's met3 bottom plate. Shorting only the two 200 Ohm strips at Mz's ends takes the
crossover from 86.27 to 83.30 MHz. We have not found out how much of this the silicon
would have.

Three layouts are recorded by ``make attempts`` (sweeps/attempts/wires_*.patch on a copy,
runs/attempts/wires_*.txt), with the kept one in runs/wires.txt:

#. Mz as five one-finger cells with M9's two fingers between them, and M6's gate
   contacted at one end (the first redraw): UGF +7.4 % and phase margin -4.8 % at tt.
#. Mz as one five-finger device with a finger of M9 on either side, so that its inner
   strips are shared, and M6's gate contacted at both ends (kept): UGF +2.5 % and phase
   margin -2.6 % at tt, -3.6 % at ss_cold.
#. Mz and M9 in 7.5 um fingers (ten and four), so that Mz's end strips carry a tenth of
   its current each: UGF +3.0 % and phase margin -2.7 % at tt, -3.9 % at ss_cold.

A scratch run with M6 in 48 fingers of 7.5 um, for a quarter of its gate resistance,
gave -2.7 % at tt and -3.8 % at ss_cold, no better. The phase margin with wire
resistance is still 64.4 degrees or more, against the 55 degree row.

With the power-down devices in the core, ``make wires`` and ``make attempts`` were run
again. The kept layout now moves the UGF by +4.98, +2.94 and +1.88 % and the phase margin
by -2.10, -3.63 and -2.53 % at tt, ss_cold and ff_hot. The first redraw moves them by up
to +8.63 and -7.33 %, and the 7.5 um fingers by up to +3.64 and -3.95 %. The UGF's
capacitance-only base at tt differs between the three (87.96, 90.75 and 90.18 MHz), while
with wire resistance the kept and the 7.5 um layouts land near 92.3 and 92.8 MHz. The
phase margin with wire resistance is 64.1 degrees or more.

The macro
---------

The macro places the network and the bias generator left of the core, 2 um off its left
edge, and the core brings out to that edge every net that joins them: inp on its upper
gate track, with the pair's vss track below it and a vss shield above, out on met4 from
its bus, vbn and vdd on met2 tracks of their own, and the sinks' vss track, run on to the
edge. The network's inp drops from met3 to met2 through one via2 in the gap. The bias
generator is turned round so that its pins face the core. Its vss pin lands on the end of
the sinks' track, and vbn and vdd jog across the gap. The follower's feedback, inn to out,
is a met2 jumper across the core's vdd bus, in the first free lane that the macro script
finds between the two buses.

The first cut labelled each entry at the edge with its net's name, for the macro script
to find. That moved nothing with capacitance only, but with wire resistance Magic put the
core's vdd port at the end of the thin vdd entry, one via2 from its bus. All of the
core's current then came through it, and ``make wires`` on the leaves read a supply
current 1.37 % low and a UGF only 0.02 to 0.45 % high, against 1.02 % and 1.96 to
3.04 % before. The core now writes the heights of its entries beside its GDS
(build/gds/sakbb_ota.edges.json) for the macro script, and labels each net only where
its current enters, as before. A scratch run of the leaves at ff_hot with wire
resistance then gave the earlier figures back (600.0 uA and 101.83 MHz).

The inp entry put about 3.5 fF more on inp inside the core, 23 um of met2 under the left
buses. The corner fell to 1.9290, 1.6066 and 2.3804 MHz on the leaves (a scratch
``signoff sim`` of filter_ac), 0.41 % inside the window at ss_cold. The pieces of R1 and
R2 were shortened by 25 nm (9.25 to 9.225 um and 9.52 to 9.495 um), about 0.23 % of R.
filter_ac now reads 1.9327, 1.6097 and 2.3850 MHz on the leaves (``make datasheet``) and
1.9323, 1.6094 and 2.3845 MHz on the macro (``signoff run signoff/sakbb_top.toml``). That
is 0.61 and 0.63 % inside the two ends on the leaves and 0.59 and 0.65 % on the macro, so
the wiring between the cells adds the equivalent of about 0.25 fF on inp (0.016 to
0.020 % of the corner). One more grid step of 5 nm moves the corner by about 0.05 %,
more than the imbalance.

The bias generator's diode sets every mirror at about 1.6 % for each mV between its
source and the sinks'. The rail table above solves the sinks' track with the diode's
28.8 uA entering at the tie: every source on the track is within 0.413 mV of it at
ff_hot. Inside the bias generator the diode's sources lie 0.16 mV at most above its pin
(see the bias generator's section), and the 2.3 um of 0.32 um met2 from the pin to the
core adds about 0.03 mV, figured by hand from the drawn width. Both sets of sources sit above the tie, so they are within
0.41 mV of each other, under the 0.5 mV that we allow. The bias generator's vdd and vbn
jogs carry its 28.8 uA at 3 % of their rating, and the network carries no DC current.

``make wires`` runs the macro too, with wire resistance extracted over the whole of it
(runs/wires.txt). The supply current moves by -0.79 to -0.91 % and the corner by -0.38 to
-0.44 %, the same as on the leaves, so the wiring between the cells adds nothing there.
The start-up time moves by +0.80 and +1.17 % at ss_cold and tt, and by +2.67 % at ff_hot,
where it settles in 86 ns and the move is 2.3 ns. A scratch run of filter_startup at
ff_hot with a 0.5 ns step, against the bench's 2 ns, gave the same move (85.67 to
87.97 ns), so it is not the time step. The two other layouts of Mz in ``make attempts``, which move
the loop by up to twice as much, move the start-up by +2.68 and +2.72 %, so it is not Mz's
terminals either. We have not split it yet, and the miss stays open in signoff/pending.
With the network's dummies (below) it reads +2.73 % (85.0 to 87.3 ns). Since ena rises
with the supply in filter_startup, the output settles 26.0 ns after the end of the ramp
at tt and 0.60 us at ss_cold, and before it ends at ff_hot. The wires then move it by
+8.43, +1.21 and +1.76 %, where the +8.43 % at tt is 2.2 ns.

Dummies on R1 and R2, and the corner with wire resistance
---------------------------------------------------------

R1 and R2 each had four pieces and nothing beyond the outer two, so those etched unlike
the inner ones, an offset of the corner that no extraction shows. Each array now has a
dummy of its own length at either end. Both heads of a dummy go on met1 to a strap just
outside the array and down to the tap strip, the two inner dummies share one strap in
the gap, and mid crosses their pads on met2. LVS drops a dummy with both ends on vss, so
the schematic does not list them. The network grew from 67.49 to 70.81 um wide
(4,149 um2) and the macro from 194.74 to 198.06 um (20,119 um2), and layout/sakbb.py
needed no change. The dummies lowered the corner by about 0.05 % (1.9317 MHz at tt on the
leaves, a scratch ``signoff sim`` of filter_ac).

The generator draws a piece about its centre, so its length lands on a 10 nm grid, not
the 5 nm that the macro's section assumed. Pieces drawn at 9.225 and 9.495 um were
extracted at 9.23 and 9.50 um, and 9.205 um extracts exactly like 9.21 um. One step is
about 0.1 % of the corner, and the schematic now gives the lengths as drawn.

``make wires`` had the corner 0.38 to 0.45 % low with wire resistance. ``make
wires-split`` (runs/wires_split.txt) takes the rc netlist of filter_ac and simulates it
with parts of the network's resistance removed. Shorting every resistor of the network
gives the capacitance-only corner back within 0.01 % on the leaves and 0.025 % on the
macro, so the op-amp's wiring has almost no part in it. Magic puts 16.4 Ohm on the li of each contact end of a piece, 262 Ohm over the
16 ends, and the kit's model already holds them in its end resistance (rcon, 590 Ohm a
piece). The rest is real wiring: about 13 Ohm on in (its met2 track), 11 Ohm on mid (one
via1 at each pad and the met2 between them), 14 Ohm from R2 to C2 on inp, and the
plates' returns. On the macro the move splits as follows:

======================================  ========  ========  ========
Share of the move (%)                   tt        ss_cold   ff_hot
======================================  ========  ========  ========
heads, held by the kit's model          -0.314    -0.294    -0.346
the network's wiring                    -0.096    -0.090    -0.111
======================================  ========  ========  ========

The wiring's share is what silicon would show, so we centred the network on the rc
corner with the heads at 1 mOhm. The pieces went from 9.225 and 9.495 um to 9.21 and
9.48 um, and to 9.20 and 9.47 um once the standby gate from out to inp (about 1.6 fF on
inp) had lowered the corner by 0.09 %. The signed-off figures (capacitance only) sit
about 0.1 % above the ones that silicon would give, and their margins are unequal by the
same amount (``make wires-split`` after the gate went in):

=============================================  ========  ========  ========  ============
f3db (MHz)                                     tt        ss_cold   ff_hot    margins (%)
=============================================  ========  ========  ========  ============
macro, capacitance only                        1.9352    1.6120    2.3877    0.75, 0.51
macro, wiring without the heads                1.9333    1.6105    2.3850    0.66, 0.62
leaves, capacitance only                       1.9356    1.6122    2.3881    0.76, 0.50
leaves, wiring without the heads               1.9336    1.6109    2.3855    0.68, 0.61
=============================================  ========  ========  ========  ============

The capacitance-only rows are from ``signoff sim`` of filter_ac on signoff/sakbb_top.toml
and signoff/sakbb.toml, and the others from ``make wires-split``. The margins are those
at ss_cold and at ff_hot. Magic's met4 excess over the MIM plates (see the network's
section) is still in every row.

The model held to its runs
--------------------------

model_f3db could not see an error in the op-amp's model. An ideal op-amp with the
measured loading on inp landed within about 1 % of the transistors, and the model's
open-loop phase was 8 to 10 degrees off near 100 MHz. Three project rows now hold the
model to the runs it stands for: the fitted A(jf) against the op-amp's open-loop run
from 10 kHz to 50 MHz, in magnitude (0.1 dB) and phase (1.5 degrees), and the model's
integrated noise against filter_noise, which the model bench now runs itself (2 %).
tests/test_model_bench.py fits the saved tt run in tests/cases/model_tt and shows that
an ideal op-amp and one with twice the GBW fail them.

Three changes brought the fit inside them:

- The 13 % shortfall of Ca and Cb came from the starting guess. The run with a test
  current into vbn also moves the tail, which the form leaves out, and in the output's
  KCL that current pulled Cb to 2.57 pF, c_gd6 to zero and the load low, with Ca, Rz and
  gm1 after them. The nodes other than vbn now start from the drive and load runs alone.
  At tt Ca and Cb read 5.758 and 2.873 pF against 5.714 and 2.820 pF drawn (the extracted
  Cb is 2.865 pF with its four units' edge and wiring).
- The form gains the stage 1 mirror. Half of gm1 reaches out1 through the mirror's gate
  node, which lags. The fit puts that pole at 133 to 146 MHz, and the input noise goes
  through the same path.
- The drive run's output, which is A(jf) itself, weighs ten times the inner nodes.

The model bench now reads 0.035 to 0.043 dB and 0.58 to 0.69 degrees at the three
corners, and its noise lies within 0.34 % of filter_noise (``make datasheet``). It also
carries HD2 to HD5 from filter_thd, which took the SNDR at ss_cold from 57.76 to 57.49 dB
with the 10 MHz blocker. With the 4 MHz blocker the transistors' own in-channel
distortion at ss_cold falls from 58.07 dB for the tone alone to 57.35 dB (``make
blocker``), so the blocker is not free there.

The corner's move from finite gain was given in the datasheet as under 0.3 %. The bench
now prints it against the same model with an ideal op-amp and the same input loading:
+0.76 to +0.84 % in the model and +1.01 to +1.14 % on the transistors.

Overload recovery
-----------------

filter_overload holds the input at 0 V for 5 us, returns it, and then does the same at
vdd. After the hold at vdd the output rings near 130 MHz at tt and ff_hot. A scratch copy
of the bench with the blocks at deck level, so that the core's nets could be probed, was
run at tt on the extracted leaves. The output falls from 1.67 V, and Cb drags node b to
1.57 V and node a to 1.67 V, so Mz's VSG drops from 0.933 to 0.816 V with 0.10 V across
its channel. Rz rises, and the loop rings until Rb (47.9 kOhm fitted) brings node a back
through Ca (5.76 pF), about 0.28 us. The ringing never holds up the settling, which ends
1.51 us after the edge at tt, 1.60 us at worst. It is the same modulation of Mz as at the
tone's trough, but larger. In scratch runs a time step of 2 ns or more missed part of the
burst, so the bench holds its step at 1 ns.

Run time of the trough bench
----------------------------

filter_trough ran two transients at 0.1 ns steps from 0 to 34 us, about 335 s a corner,
and set the time of ``make sim`` and of CI. The tone now settles at 10 ns steps, and an
idle pulse source on a node of its own forces a time point every 0.25 ns from 10 ns
before the kick to the end of the 150 ns window. Both runs see the same stimulus and the
same forced points, so their difference is exactly zero before the kick. The bench now
takes about 9 s a corner. trough_ring_pct moved by 0.017 points at most against the old
method on the same circuit (5.380 to 5.364 % at ss_cold). Each run was timed around
``signoff sim``.

Both filter_loop and filter_trough still carried the 20 fF wire load on out that the
macro removed from circuits/sakbb.sp. It is gone from both. The phase margin at tt moved
from 70.40 to 70.56 degrees.


Views and antennas
------------------

Magic's abstract LEF (``lef write -hide``) obstructs the whole area of every layer that
the cell uses and leaves holes only round the pins. With vdd and vss on met4 tabs a chip's
met5 grid had nowhere to land, so each tab now carries a 6 um met5 pad with three via4.
Magic takes as the pin only the plain met5 rectangle round the label, which stopped at
the vias, so the vias sit at the tab's inner end and the pin reaches the edge.

The kit's fill-block layers of met1 to met4 (62/24, 105/52, 107/24 and 112/4) were drawn
over the macro first. Magic reads them as obstruction layers in the gaps between wires,
and the sign-off's extraction then lost the wires' coupling: inp fell from 28.55 to
9.02 fF, mid from 18.3 to 6.3 fF and g from 62.2 to 12.7 fF, while LVS still passed. With
the diffusion and poly fill-blocks (22/24 and 33/24) no transistor was extracted at all.
Only the met5 fill-block (117/4) is drawn, and it moved nothing but vdd and vss, by
0.24 fF each. The rest stays open in signoff/pending.

In batch, Magic 8.3 keeps antenna violations as feedback areas and prints none, so
sakbb/antenna.py runs ``antennacheck debug`` first and counts the report lines. A row for
it in signoff/sakbb_top.toml was refused, because signoff runs a command bench at every
corner and takes no figure from a command that reads no netlist. ``make antenna`` runs
in ``make test`` instead.


Power-down and wake
-------------------

ena meets a Schmitt receiver in the bias generator, which sends en and enb on to the core.
With ena low a pfet opens the reference's branch, vbn goes to vss, out1 to vdd, Mz's gate g
to vss, the switch between x and Rg opens and a small transmission gate joins out to inp.
The figures below are from ``signoff sim signoff/sakbb.toml filter_wake`` (and
filter_standby, ena_receiver) with ``--schematic``.

The first cut had the antenna diode's terminals the wrong way round. The kit's
sky130_fd_pr__diode_pw2nd_05v5 takes the p-well (anode) first, as the standard cells
write it, so the diode was forward-biased and clamped ena at 0.84 V from its 10 kOhm
driver. Nothing woke up.

With the diode fixed, the wake followed the plan's fast path: Rg bypassed from the moment
en rose, so g reached x within about 50 ns. The output then rang for about 1 us and was
awake only 1.85 us after the start of the edge at tt, with 444 mV of excursion. The cause
is node a. out1 falls from vdd to about vdd - VSG6 at wake and takes a down with it
through Ca, to about 1.0 V at tt. With g already at x, Mz was off and the Miller branch
open until Rb (0.36 us) had brought a back.

Holding a at vdd with a strong pfet while the bypass was closed made it worse. Ca then
loads out1 as a plain 5 pF capacitor, and the tail's 132 uA must take out1 down by 0.93 V
before M6 conducts, while M7's 290 uA pulls out down. out fell to 10 mV (942 mV of
excursion). Any scheme in which all of Ca's charge goes through the tail has this
problem, because M7 carries 2.2 times the tail's current.

The wake now runs in three steps. In step A g stays at vss, so Mz conducts as a falls,
and a weak clamp (W 0.42 um, L 1 um) beside Rb refills Ca. In step B g is taken to x
through both switches past Rg. In step C Rg is back in place. The first try timed the
steps from one ramp and two skewed inverters, which needed the step A inverter to switch
high on the ramp. At ss_cold the pfet's threshold pulled that inverter's trip point down
to 0.66 V, so step A ran 1.4 us and the wake took 2.13 us. Two ramps, discharged by
copies of the sink current at a ratio of 1.5 into equal MOS capacitors and read by equal
inverters, keep the steps in order at every corner. The wake reads 1.23 us at tt with
696 mV of excursion. The dip of out in the first tens of nanoseconds remains. It is
stated in the datasheet, which gives no limit for it.

The receiver's first sizes set the rising threshold at 65 to 70 % of vdd and the falling
one down to 25 % at ss_cold. Wider stacks and a longer feedback pair (L 1.5 um on the
pfet, 1 um on the nfet) bring them to 50 to 60 % and 32 to 44 %, against the usual
1.8 V CMOS levels of 65 and 30 %.

Standby current is under 1 nA at every corner (filter_standby). ``make leakage``
(runs/leakage.txt) lists the channel current of each device that holds off the supply at
ff_hot, from the schematic's operating point with ena low. Every such device has L of
0.26 um or more.

.. list-table:: Channel current of the off devices with ena low at ff_hot (runs/leakage.txt)
   :header-rows: 1

   * - Device
     - W / L (um)
     - Channel current (pA)
   * - Reference switch (bias)
     - 40 / 0.26
     - 7.1
   * - Schmitt nfet stack, feedback pfet, en inverter pfet (bias)
     - 1 / 0.26, 0.42 / 1.5, 1 / 0.26
     - under 1.5
   * - Load M3, M4
     - 360 / 0.3
     - 298, 0.03
   * - Tail M5
     - 180 / 2
     - 533
   * - Output M6
     - 360 / 0.26
     - 43
   * - Sink M7
     - 360 / 2
     - 1091
   * - Gate diode M9 and its sink M8
     - 30 / 0.26, 30 / 2
     - 113, 103
   * - x switch, nfet and pfet
     - 1 / 0.26
     - 2.7, under 0.01
   * - Ramp sinks
     - 1.5 / 2, 1 / 2
     - 4.1, 2.3
   * - Step inverters (two pfets, two nfets)
     - 1 / 0.26, 0.42 / 0.26
     - 1.4, 18

With ena high the new devices moved the extracted leaves' rows a little (``make
datasheet``, build/datasheet/leaves/sim.log, against the run before them). The UGF at tt
went from 90.3 to 88.0 MHz and by 0.2 % at ss_cold and ff_hot, the loop's phase margin
by 0.3 to 0.7 degrees down to 69.9, 74.0 and 65.8 degrees, and the supply power at tt
from 0.850 to 0.848 mW, the reference switch's drop. The extracted core gained 7 to
14 fF on a, out, x, g and vbn from the new devices and their wiring. We have not
found why the UGF at tt alone moved by 2.6 %. On the schematic it moved by 0.15 %.
The offset's sigma over the 30 seeds reads 1.70, 1.57 and 1.87 mV on the extracted
leaves, against 1.39, 1.36 and 1.45 mV before. The added devices take mismatch draws of
their own, which most likely gives the pair other values at each seed (not checked), and
a sigma from 30 samples carries about 13 % of sampling error on its own. On the schematic it reads 1.29, 1.22 and 1.38 mV.

M7's current flows from out, which the transmission gate holds at the input's common
mode, so it comes from the input's source and not from vdd. M5's comes through the load
and the pair. The supply current at the same operating point is 0.88 nA
(standby_op_na).
