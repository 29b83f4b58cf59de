* sakbb_stage2: pfet_01v8 common-source stage with a tracking nulling device in a split Miller branch

.subckt sakbb_stage2 vdd vss out1 vbn out en enb

* output device, wide and at L of 0.26 um so that out1 leaves the pair its headroom at ss_cold
xm6 out out1 vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.26 nf=24 ad=52.2 as=56.55 pd=366.96 ps=397.54

* sink, 12x the reference diode, about 290 uA so that gm6 puts the output pole near 300 MHz
xm7 out vbn vss vss sky130_fd_pr__nfet_01v8 w=360 l=2 nf=24 ad=52.2 as=56.55 pd=366.96 ps=397.54

* Mz gate bias: a diode at M6's current density, source and well on vdd
* M8 is drawn inside M7's row and M9 with a finger on either side of Mz, all in 15 um fingers,
* because Rz*gm6 follows the M8:M7 ratio and the VT of M9 against Mz
xm8 x vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xm9 x x vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.26 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* g filters the diode's noise, Rg*Cg near 1.4 us
* Cg returns to vss, so g rises after a at power-up and Mz conducts from the start
xrg xs g vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcg g vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* split Miller branch, 1.9 pF in series for a 100 MHz crossover
* Ca is twice Cb so that a and b move by only a third of out
xca out1 a sky130_fd_pr__cap_mim_m3_1 w=53.3 l=53.3
xcb b out sky130_fd_pr__cap_mim_m3_1 w=37.4 l=37.4

* Rb holds the channel of Mz at vdd, Rb*(Ca+Cb) near 0.4 us for start-up
xrb vdd a vss sky130_fd_pr__res_high_po w=0.35 l=46

* nulling device in deep triode, Rz tracks 1/gm6
* 75 um sets Rz near 5/gm6, for 71 to 80 degrees of phase margin over the corners
xmz a g b vdd sky130_fd_pr__pfet_01v8 w=75 l=0.26 nf=5 ad=13.05 as=13.05 pd=46.74 ps=46.74

* Power-down, en low (enb high). Every device that holds off the supply then is at L >= 0.26 um.
* out1 to vdd, so M6 is off; the smallest pfet, off in operation on the Miller node
xmpu out1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wake in three steps, timed by two ramps of the bias current, so that they keep their order:
* A, hold high: g held at vss, so Mz conducts while out1 falls from vdd to its rest and pulls a
*    down through Ca; a pulled back to vdd by a clamp beside Rb
* B, hold low, bypass high: g taken to x through both switches, past Rg, and a still clamped
* C, both low: Rg back between x and g, as in operation
* In standby both are high: g and xs rest at vss and the x switch is open.

* g to vss through step A, so Mz conducts as soon as the bias returns (a charged Cg left Mz off
* and the output rang); L of 0.5 um keeps its leakage through Rg far under a mV in operation
xmgd g hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* x to Rg, a transmission gate: open in standby so that M9 draws nothing through Rg into the
* grounded g, and conducting at every corner when closed (x near 0.55 V at ss_cold, where a lone
* pfet is off); 1 um takes g to x within step B at ss_cold
xms1n x holdb xs vss sky130_fd_pr__nfet_01v8 w=1 l=0.26 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1p x hold xs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.26 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Rg bypass, xs to g, closed in standby and through steps A and B
xms2n xs byp g vss sky130_fd_pr__nfet_01v8 w=1 l=0.26 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2p xs bypb g vdd sky130_fd_pr__pfet_01v8 w=1 l=0.26 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp of a to vdd through steps A and B, beside Rb: W 0.42 um at L 1 um refills Ca in a few
* hundred ns, slowly enough that the tail's current still takes out1 down
xmpa a bypb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Two ramps, each held at vdd with en low and discharged at wake by a small copy of the sink
* current: step A ends when dlya crosses its inverter, step B when dlyb, which falls at 2/3 of
* the rate, crosses its own. Both ramps run on the same bias with equal capacitors and equal
* inverters, so the steps keep their order and ratio over the corners.
* precharge, the smallest pfet, on in standby and off in operation
xmpca dlya en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.5/2 against the diode's 30/2, about 1.1 uA at tt, ends step A 0.6 us after en at tt (0.46 to 0.87 us)
xmdna dlya vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* MOS capacitor, 60 um2 of gate (about 0.5 pF), denser than a MIM plate
xmcda vss dlya vss vss sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
* inverters near mid-supply, the pfet wider for the nfet's mobility, L of 0.26 um for standby
xmp5 holdb dlya vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.26 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn5 holdb dlya vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp6 hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.26 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn6 hold holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the same for step B, with a sink of 1/2 for 2/3 of the rate
xmpcb dlyb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdnb dlyb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcdb vss dlyb vss vss sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp7 bypb dlyb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.26 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7 bypb dlyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp8 byp bypb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.26 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn8 byp bypb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sakbb_stage2
