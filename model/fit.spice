* hualna model fit run

* clamps on G, GA, X and RFOUT, open until the sweeps
Vcg cg 0 0
Rcg cg xdut.g 1e12
Vcga cga 0 0
Rcga cga xdut.ga 1e12
Vcx cx 0 0
Rcx cx xdut.xcore.x 1e12
Vco cco 0 0
Rco cco RFOUT 1e12

.save v(xdut.g) v(xdut.s) v(xdut.ga) v(xdut.xls.m) v(VSSM) v(VDDM) i(vcx) v(src2) v(RFIN) v(RFOUT)
.save v(xdut.xcore.x) v(xdut.vb_main) v(xdut.vb_aux) v(xdut.casg)

.control
* tolerances for the third derivative
option reltol=1e-7 abstol=1e-15 vntol=1e-12 klu

* operating point: bias, devices and passives
op
let vg0 = v(xdut.g)
let vs0 = v(xdut.s)
let vga0 = v(xdut.ga)
let vx0 = v(xdut.xcore.x)
let vo0 = v(rfout)
let vss0 = v(vssm)
let vdd0 = v(vddm)
let vbm0 = v(xdut.vb_main)
let vba0 = v(xdut.vb_aux)
let vcasg0 = v(xdut.casg)
let im_cgs = @m.xdut.xcore.xmm1.msky130_fd_pr__nfet_01v8[cgs]
let im_cgd = @m.xdut.xcore.xmm1.msky130_fd_pr__nfet_01v8[cgd]
let im_cgb = @m.xdut.xcore.xmm1.msky130_fd_pr__nfet_01v8[cgb]
let im_cbd = @m.xdut.xcore.xmm1.msky130_fd_pr__nfet_01v8[capbd]
let im_cbs = @m.xdut.xcore.xmm1.msky130_fd_pr__nfet_01v8[capbs]
let im_gds = @m.xdut.xcore.xmm1.msky130_fd_pr__nfet_01v8[gds]
let im_gmb = @m.xdut.xcore.xmm1.msky130_fd_pr__nfet_01v8[gmbs]
let ia_cgs = @m.xdut.xcore.xma1.msky130_fd_pr__nfet_01v8[cgs]
let ia_cgd = @m.xdut.xcore.xma1.msky130_fd_pr__nfet_01v8[cgd]
let ia_cgb = @m.xdut.xcore.xma1.msky130_fd_pr__nfet_01v8[cgb]
let ia_cbd = @m.xdut.xcore.xma1.msky130_fd_pr__nfet_01v8[capbd]
let ia_gds = @m.xdut.xcore.xma1.msky130_fd_pr__nfet_01v8[gds]
let ic_id = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[id]
let ic_gm = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[gm]
let ic_gmb = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[gmbs]
let ic_gds = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[gds]
let ic_cgs = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[cgs]
let ic_cgd = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[cgd]
let ic_cgb = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[cgb]
let ic_cbd = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[capbd]
let ic_cbs = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[capbs]
let c_in = @c.xdut.xnet.xcin.c1[capacitance]
let c_gsx = @c.xdut.xnet.xcgsx.c1[capacitance]
let c_aux = @c.xdut.xnet.xcaux.c1[capacitance]
let r_in = @r.xdut.xnet.xrin.rhead[resistance] + @r.xdut.xnet.xrin.rbody[resistance]
let r_bm = @r.xdut.xnet.xrbm.rhead[resistance] + @r.xdut.xnet.xrbm.rbody[resistance]
let r_ba = @r.xdut.xnet.xrba.rhead[resistance] + @r.xdut.xnet.xrba.rbody[resistance]
let r_l1 = @r.xdut.xnet.xrl1.rhead[resistance] + @r.xdut.xnet.xrl1.rbody[resistance]
let r_l2 = @r.xdut.xnet.xrl2.rhead[resistance] + @r.xdut.xnet.xrl2.rbody[resistance]
let r_l3 = @r.xdut.xnet.xrl3.rhead[resistance] + @r.xdut.xnet.xrl3.rbody[resistance]
let r_l4 = @r.xdut.xnet.xrl4.rhead[resistance] + @r.xdut.xnet.xrl4.rbody[resistance]
let r_ls = @r.xdut.xls.r1[resistance]
print vg0 vs0 vga0 vx0 vo0 vss0 vdd0 vbm0 vba0 vcasg0 > fit_op.txt
print im_cgs im_cgd im_cgb im_cbd im_cbs im_gds im_gmb >> fit_op.txt
print ia_cgs ia_cgd ia_cgb ia_cbd ia_gds >> fit_op.txt
print ic_id ic_gm ic_gmb ic_gds ic_cgs ic_cgd ic_cgb ic_cbd ic_cbs >> fit_op.txt
print c_in c_gsx c_aux r_in r_bm r_ba r_l1 r_l2 r_l3 r_l4 r_ls >> fit_op.txt
showmod m.xdut.xcore.xmm1.msky130_fd_pr__nfet_01v8 : cgso cgdo > fit_overlap_main.txt
showmod m.xdut.xcore.xma1.msky130_fd_pr__nfet_01v8 : cgso cgdo > fit_overlap_aux.txt
showmod m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8 : cgso cgdo > fit_overlap_cas.txt

* clamp levels
set vg0 = "$&vg0"
set vga0 = "$&vga0"
set vx0 = "$&vx0"
set vo0 = "$&vo0"

* gate drives per volt of source EMF at 2.44 GHz
ac lin 1 2.44e9 2.44e9
let a_main = mag((v(xdut.g) - v(xdut.s)) / v(src2))
let a_aux = mag(v(xdut.ga) / v(src2))
let a_gain = mag(v(rfout) / v(rfin))
print a_main a_aux a_gain > fit_ac.txt

* sweep spans: the peak swing of two -30 dBm tones (EMF 20 mV each) at each device's own
* gate, Vgs for Mmain and V(GA) behind the Caux divider for Maux; four times that for P1dB
let span_main = 2 * 0.02 * a_main
let span_aux = 2 * 0.02 * a_aux
let g_lo = $vg0 - span_main
let g_hi = $vg0 + span_main
let g_step = span_main / 16
let gw_lo = $vg0 - 4 * span_main
let gw_hi = $vg0 + 4 * span_main
let gw_step = span_main / 4
let ga_lo = $vga0 - span_aux
let ga_hi = $vga0 + span_aux
let ga_step = span_aux / 16
let gaw_lo = $vga0 - 4 * span_aux
let gaw_hi = $vga0 + 4 * span_aux
let gaw_step = span_aux / 4
set sweep_main = "$&g_lo $&g_hi $&g_step"
set sweep_main_wide = "$&gw_lo $&gw_hi $&gw_step"
set sweep_aux = "$&ga_lo $&ga_hi $&ga_step"
set sweep_aux_wide = "$&gaw_lo $&gaw_hi $&gaw_step"

* clamp at the operating point
alter vcg dc = $vg0
alter vcga dc = $vga0
alter vcx dc = $vx0
alter vco dc = $vo0
alter rcg = 1e-3
alter rcga = 1e-3
alter rcx = 1e-3
alter rco = 1e-3

* DC sweeps of Mmain's gate, then of Maux's
set wr_singlescale
set wr_vecnames
dc vcg $sweep_main
wrdata fit_main.dat v(xdut.g) v(xdut.s) v(xdut.xls.m) v(vssm) i(vcx)
dc vcg $sweep_main_wide
wrdata fit_main_wide.dat v(xdut.g) v(xdut.s) v(xdut.xls.m) v(vssm) i(vcx)
alter vcg dc = $vg0
dc vcga $sweep_aux
wrdata fit_aux.dat v(xdut.ga) v(vssm) i(vcx)
dc vcga $sweep_aux_wide
wrdata fit_aux_wide.dat v(xdut.ga) v(vssm) i(vcx)

* release the clamps
alter rcg = 1e12
alter rcga = 1e12
alter rcx = 1e12
alter rco = 1e12
.endc
