* standby_leakage: channel current of each device that holds off the supply with ena low
.include $ROOT/circuits/sakbb_opamp.sp
.include $ROOT/circuits/sakbb.sp

vdd vdd 0 {vdd}
vena ena 0 0
vin src 0 dc 0.95
rsrc src in 1k
xdut vdd 0 in out ena sakbb
cload out 0 2p

.control
op
let standby_op_na = -1e9 * i(vdd)
* reference switch
let leak_mr_pa = abs(@m.xdut.x1.x1.xmr.msky130_fd_pr__pfet_01v8[id]) * 1e12
* Schmitt nfet stack
let leak_mn2_pa = abs(@m.xdut.x1.x1.xmn2.msky130_fd_pr__nfet_01v8[id]) * 1e12
* Schmitt feedback pfet
let leak_mp3_pa = abs(@m.xdut.x1.x1.xmp3.msky130_fd_pr__pfet_01v8[id]) * 1e12
* en inverter pfet
let leak_mp4_pa = abs(@m.xdut.x1.x1.xmp4.msky130_fd_pr__pfet_01v8[id]) * 1e12
* reference diode
let leak_m1_pa = abs(@m.xdut.x1.x1.xm1.msky130_fd_pr__nfet_01v8[id]) * 1e12
* tail M5
let leak_m5_pa = abs(@m.xdut.x1.x2.x1.xm5.msky130_fd_pr__nfet_01v8[id]) * 1e12
* load M3
let leak_m3_pa = abs(@m.xdut.x1.x2.x1.xm3.msky130_fd_pr__pfet_01v8[id]) * 1e12
* load M4
let leak_m4_pa = abs(@m.xdut.x1.x2.x1.xm4.msky130_fd_pr__pfet_01v8[id]) * 1e12
* output M6
let leak_m6_pa = abs(@m.xdut.x1.x2.x2.xm6.msky130_fd_pr__pfet_01v8[id]) * 1e12
* sink M7
let leak_m7_pa = abs(@m.xdut.x1.x2.x2.xm7.msky130_fd_pr__nfet_01v8[id]) * 1e12
* gate diode sink M8
let leak_m8_pa = abs(@m.xdut.x1.x2.x2.xm8.msky130_fd_pr__nfet_01v8[id]) * 1e12
* gate diode M9
let leak_m9_pa = abs(@m.xdut.x1.x2.x2.xm9.msky130_fd_pr__pfet_01v8[id]) * 1e12
* x switch nfet
let leak_ms1n_pa = abs(@m.xdut.x1.x2.x2.xms1n.msky130_fd_pr__nfet_01v8[id]) * 1e12
* x switch pfet
let leak_ms1p_pa = abs(@m.xdut.x1.x2.x2.xms1p.msky130_fd_pr__pfet_01v8[id]) * 1e12
* ramp A sink
let leak_mdna_pa = abs(@m.xdut.x1.x2.x2.xmdna.msky130_fd_pr__nfet_01v8[id]) * 1e12
* ramp B sink
let leak_mdnb_pa = abs(@m.xdut.x1.x2.x2.xmdnb.msky130_fd_pr__nfet_01v8[id]) * 1e12
* step A inverter pfet
let leak_mp5_pa = abs(@m.xdut.x1.x2.x2.xmp5.msky130_fd_pr__pfet_01v8[id]) * 1e12
* step A buffer nfet
let leak_mn6_pa = abs(@m.xdut.x1.x2.x2.xmn6.msky130_fd_pr__nfet_01v8[id]) * 1e12
* step B inverter pfet
let leak_mp7_pa = abs(@m.xdut.x1.x2.x2.xmp7.msky130_fd_pr__pfet_01v8[id]) * 1e12
* step B buffer nfet
let leak_mn8_pa = abs(@m.xdut.x1.x2.x2.xmn8.msky130_fd_pr__nfet_01v8[id]) * 1e12
print standby_op_na leak_mr_pa leak_mn2_pa leak_mp3_pa leak_mp4_pa leak_m1_pa leak_m5_pa leak_m3_pa leak_m4_pa leak_m6_pa leak_m7_pa leak_m8_pa leak_m9_pa leak_ms1n_pa leak_ms1p_pa leak_mdna_pa leak_mdnb_pa leak_mp5_pa leak_mn6_pa leak_mp7_pa leak_mn8_pa
.endc
.end
