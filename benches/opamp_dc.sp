* opamp_dc: stage 2 bias tracking and stage 1 headroom across the input range
.include $ROOT/circuits/sakbb_opamp.sp

vdd vdd 0 {vdd}
vin src 0 dc 0.95
rsrc src inp 1k
xdut vdd 0 inp out out sakbb_opamp
cload out 0 2p

.control
* Mz against M6 at the resting point
op
let vsg6 = v(vdd) - v(xdut.x2.out1)
let vsgz = v(xdut.x2.x2.a) - v(xdut.x2.x2.g)
let mz_vsg_error_mv = 1000 * (vsgz - vsg6)
let mz_vds_mv = 1000 * abs(v(xdut.x2.x2.a) - v(xdut.x2.x2.b))
let vsg6_mv = 1000 * vsg6
let rz_gm6 = @m.xdut.x2.x2.xm6.msky130_fd_pr__pfet_01v8[gm] / @m.xdut.x2.x2.xmz.msky130_fd_pr__pfet_01v8[gds]
print mz_vsg_error_mv mz_vds_mv vsg6_mv rz_gm6

* pair and tail margins over saturation at both ends of the input range
foreach level 0.8 1.1
  alter vin dc = $level
  op
  let pair_margin_mv = 1000 * (@m.xdut.x2.x1.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.x2.x1.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let tail_margin_mv = 1000 * (@m.xdut.x2.x1.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x2.x1.xm5.msky130_fd_pr__nfet_01v8[vdsat])
  echo "input at $level V"
  print pair_margin_mv tail_margin_mv
end
.endc
.end
