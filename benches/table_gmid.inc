* devices 1 um wide at vds = vdd/2, swept in vgs; the latch's corner case is vgs = vdd/2
.option scale=1e-6
.param lch=0.15 lchp=0.35
vd dn 0 {vdd/2}
vg gn 0 {vdd/2}
XMn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l={lch} ad=0.29 as=0.29 pd=2.58 ps=2.58
vdl dnl 0 {vdd/2}
XMnl dnl gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l={lch} ad=0.29 as=0.29 pd=2.58 ps=2.58
vbulk top 0 {vdd}
vdp dp 0 {vdd/2}
vgp gp 0 {vdd/2}
XMp dp gp top top sky130_fd_pr__pfet_01v8 w=1 l={lch} ad=0.29 as=0.29 pd=2.58 ps=2.58
vdpl dpl 0 {vdd/2}
XMpl dpl gp top top sky130_fd_pr__pfet_01v8_lvt w=1 l={lchp} ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach len 0.15 0.25 0.5 1.0
  alterparam lch=$len
  let lp = $len
  if lp lt 0.35
    let lp = 0.35
  end
  alterparam lchp = $&lp
  reset
  dc vg 0 {$vdd} 0.01
  let vgs = v(gn)
  let id_n = -i(vd)
  let gmid_n = deriv(id_n)/id_n
  let id_nlvt = -i(vdl)
  let gmid_nlvt = deriv(id_nlvt)/id_nlvt
  wrdata table_gmid_{$corner}_n_{$len}.txt vgs id_n gmid_n id_nlvt gmid_nlvt
  dc vgp {$vdd} 0 -0.01
  let vsg = {$vdd} - v(gp)
  let id_p = i(vdp)
  let gmid_p = -deriv(id_p)/id_p
  let id_plvt = i(vdpl)
  let gmid_plvt = -deriv(id_plvt)/id_plvt
  wrdata table_gmid_{$corner}_p_{$len}.txt vsg id_p gmid_p id_plvt gmid_plvt
end
.endc
