* hualna model fit run

* clamps on G, GA, X and RFOUT, open until the sweeps
Vcg cg 0 0
Rcg cg xdut.g 1e12
Vcga cga 0 0
Rcga cga xdut.ga 1e12
Vcx cx 0 0
Rcx cx xdut.xcore.x 1e12
* RFOUT's clamp rides on X's, so its source sets Mcas's Vds
Eco cref 0 cx 0 1
Vco cco cref 0
Rco cco RFOUT 1e12

* probe CASG's bias resistance
Icasg 0 xdut.casg dc 0 ac 0

.save v(xdut.g) v(xdut.s) v(xdut.ga) v(xdut.sa) v(xdut.xls.m) v(xdut.xlsa.m) v(VSSM) v(VDDM)
.save i(vcx)
.save v(src2) v(RFIN) v(RFOUT) v(xdut.xcore.x) v(xdut.vb_main) v(xdut.vb_aux) v(xdut.casg)

.control
* tolerances for the third derivative
option reltol=1e-7 abstol=1e-15 vntol=1e-12 klu

* operating point: bias, devices and passives
op
let vg0 = v(xdut.g)
let vs0 = v(xdut.s)
let vga0 = v(xdut.ga)
let vsa0 = v(xdut.sa)
let vx0 = v(xdut.xcore.x)
let vo0 = v(rfout)
let vss0 = v(vssm)
let vlsa0 = v(xdut.xlsa.m)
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
let ia_cbs = @m.xdut.xcore.xma1.msky130_fd_pr__nfet_01v8[capbs]
let ia_gds = @m.xdut.xcore.xma1.msky130_fd_pr__nfet_01v8[gds]
let ia_gmb = @m.xdut.xcore.xma1.msky130_fd_pr__nfet_01v8[gmbs]
let rep_id = @m.xdut.xcore.xmr1.msky130_fd_pr__nfet_01v8[id]
let rep_cgs = @m.xdut.xcore.xmr1.msky130_fd_pr__nfet_01v8[cgs]
let rep_cgd = @m.xdut.xcore.xmr1.msky130_fd_pr__nfet_01v8[cgd]
let rep_cgb = @m.xdut.xcore.xmr1.msky130_fd_pr__nfet_01v8[cgb]
let rep_cbd = @m.xdut.xcore.xmr1.msky130_fd_pr__nfet_01v8[capbd]
let rep_cbs = @m.xdut.xcore.xmr1.msky130_fd_pr__nfet_01v8[capbs]
let mir_id = @m.xdut.xcore.xmmir.msky130_fd_pr__nfet_01v8[id]
let mir_cgs = @m.xdut.xcore.xmmir.msky130_fd_pr__nfet_01v8[cgs]
let mir_cgd = @m.xdut.xcore.xmmir.msky130_fd_pr__nfet_01v8[cgd]
let mir_cgb = @m.xdut.xcore.xmmir.msky130_fd_pr__nfet_01v8[cgb]
let mir_cbd = @m.xdut.xcore.xmmir.msky130_fd_pr__nfet_01v8[capbd]
let mir_cbs = @m.xdut.xcore.xmmir.msky130_fd_pr__nfet_01v8[capbs]
let dummy_cgs = @m.xdut.xcore.xmd1.msky130_fd_pr__nfet_01v8[cgs]
let dummy_cgd = @m.xdut.xcore.xmd1.msky130_fd_pr__nfet_01v8[cgd]
let dummy_cgb = @m.xdut.xcore.xmd1.msky130_fd_pr__nfet_01v8[cgb]
let dummy_cbd = @m.xdut.xcore.xmd1.msky130_fd_pr__nfet_01v8[capbd]
let dummy_cbs = @m.xdut.xcore.xmd1.msky130_fd_pr__nfet_01v8[capbs]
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
let c_casg = @c.xdut.xnet.xccasg.c1[capacitance]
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
let r_lsa = @r.xdut.xlsa.r1[resistance]
print vg0 vs0 vga0 vsa0 vx0 vo0 vss0 vdd0 vbm0 vba0 vcasg0 vlsa0 > fit_op.txt
print im_cgs im_cgd im_cgb im_cbd im_cbs im_gds im_gmb >> fit_op.txt
print ia_cgs ia_cgd ia_cgb ia_cbd ia_cbs ia_gds ia_gmb >> fit_op.txt
print rep_id rep_cgs rep_cgd rep_cgb rep_cbd rep_cbs >> fit_op.txt
print mir_id mir_cgs mir_cgd mir_cgb mir_cbd mir_cbs >> fit_op.txt
print dummy_cgs dummy_cgd dummy_cgb dummy_cbd dummy_cbs >> fit_op.txt
print ic_id ic_gm ic_gmb ic_gds ic_cgs ic_cgd ic_cgb ic_cbd ic_cbs >> fit_op.txt
print c_casg c_in c_gsx c_aux r_in r_bm r_ba r_l1 r_l2 r_l3 r_l4 r_ls r_lsa >> fit_op.txt
showmod m.xdut.xcore.xmm1.msky130_fd_pr__nfet_01v8 : cgso cgdo > fit_overlap_main.txt
showmod m.xdut.xcore.xma1.msky130_fd_pr__nfet_01v8 : cgso cgdo > fit_overlap_aux.txt
showmod m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8 : cgso cgdo > fit_overlap_cas.txt
showmod m.xdut.xcore.xmr1.msky130_fd_pr__nfet_01v8 : cgso cgdo > fit_overlap_rep.txt
showmod m.xdut.xcore.xmmir.msky130_fd_pr__nfet_01v8 : cgso cgdo > fit_overlap_mir.txt
showmod m.xdut.xcore.xmd1.msky130_fd_pr__nfet_01v8 : cgso cgdo > fit_overlap_dummy.txt

* clamp levels
set vg0 = "$&vg0"
set vga0 = "$&vga0"
set vx0 = "$&vx0"
let uo0 = vo0 - vx0
set uo0 = "$&uo0"

* Maux's charges with its gate at VSS, as in the transistors' aux-off run
alter vcga dc = 0
alter rcga = 1e-3
op
let iaoff_cgs = @m.xdut.xcore.xma1.msky130_fd_pr__nfet_01v8[cgs]
let iaoff_cgd = @m.xdut.xcore.xma1.msky130_fd_pr__nfet_01v8[cgd]
let iaoff_cgb = @m.xdut.xcore.xma1.msky130_fd_pr__nfet_01v8[cgb]
let iaoff_cbd = @m.xdut.xcore.xma1.msky130_fd_pr__nfet_01v8[capbd]
let iaoff_cbs = @m.xdut.xcore.xma1.msky130_fd_pr__nfet_01v8[capbs]
print iaoff_cgs iaoff_cgd iaoff_cgb iaoff_cbd iaoff_cbs >> fit_op.txt
alter rcga = 1e12

* CASG's bias resistance, at 10 kHz where Ccasg is open
alter vtone1 acmag = 0
alter icasg acmag = 1
ac lin 1 1e4 1e4
let r_casg = real(v(xdut.casg))
print r_casg >> fit_op.txt
alter icasg acmag = 0
alter vtone1 acmag = 1

* gate and drain swings per volt of source EMF at 2.44 GHz
ac lin 1 2.44e9 2.44e9
let a_main = mag((v(xdut.g) - v(xdut.s)) / v(src2))
let a_aux = mag((v(xdut.ga) - v(xdut.sa)) / v(src2))
let a_cas = mag((v(xdut.casg) - v(xdut.xcore.x)) / v(src2))
let d_main = mag((v(xdut.xcore.x) - v(xdut.s)) / v(src2))
let d_aux = mag((v(xdut.xcore.x) - v(xdut.sa)) / v(src2))
let d_cas = mag((v(rfout) - v(xdut.xcore.x)) / v(src2))
let a_gain = mag(v(rfout) / v(rfin))
print a_main a_aux a_cas d_main d_aux d_cas a_gain > fit_ac.txt

* Fit windows: each device's gate and drain each sweep the peak swing of two -30 dBm tones
* (EMF 20 mV each), peak = 0.04 V times that node's swing per volt of EMF above, in a grid of
* 9 by 9 points about the operating point.
*   Mmain  G against X       V(G) - V(S) +- peak a_main,    V(X) - V(S) +- peak d_main
*   Maux   GA against X      V(GA) - V(SA) +- peak a_aux,   V(X) - V(SA) +- peak d_aux
*   Mcas   X against RFOUT   V(CASG) - V(X) +- peak a_cas,  V(RFOUT) - V(X) +- peak d_cas
* The full sweeps, for the polynomials of order 7 (FULL_ORDER in model/fit.py) that carry one
* tone past its 1 dB compression point, span the whole circuit's swing to about 1 dB past that
* point at tt, ss_cold and ff_hot (runs/p1db.md), in 11 by 11 points. G, GA and RFOUT sweep the
* EMF of one -3 dBm tone, peak = 0.4477 V. X sweeps from 50 mV to as far above its bias,
* because the cascode holds it above 70 mV at every power of runs/p1db.md while the gates swing
* further than their small-signal gain gives.
let peak = 2 * 0.02
let points = 8
let x_main = peak * d_main
let x_aux = peak * d_aux
let x_cas = peak * a_cas
foreach tag tone full
  let side = peak * a_main
  let g_lo = $vg0 - side
  let g_hi = $vg0 + side * 1.0001
  let g_step = 2 * side / points
  let side = x_main
  let x_lo = $vx0 - side
  let x_hi = $vx0 + side * 1.0001
  let x_step = 2 * side / points
  set sweep_main_$tag = "vcg $&g_lo $&g_hi $&g_step vcx $&x_lo $&x_hi $&x_step"
  let side = peak * a_aux
  let g_lo = $vga0 - side
  let g_hi = $vga0 + side * 1.0001
  let g_step = 2 * side / points
  let side = x_aux
  let x_lo = $vx0 - side
  let x_hi = $vx0 + side * 1.0001
  let x_step = 2 * side / points
  set sweep_aux_$tag = "vcga $&g_lo $&g_hi $&g_step vcx $&x_lo $&x_hi $&x_step"
  let side = x_cas
  let x_lo = $vx0 - side
  let x_hi = $vx0 + side * 1.0001
  let x_step = 2 * side / points
  let side = peak * d_cas
  let o_lo = $uo0 - side
  let o_hi = $uo0 + side * 1.0001
  let o_step = 2 * side / points
  set sweep_cas_$tag = "vcx $&x_lo $&x_hi $&x_step vco $&o_lo $&o_hi $&o_step"
  let peak = 0.4477
  let x_main = $vx0 - 0.05
  let x_aux = x_main
  let x_cas = x_main
  let points = 10
end

* clamp at the operating point
alter vcg dc = $vg0
alter vcga dc = $vga0
alter vcx dc = $vx0
alter vco dc = $uo0
alter rcg = 1e-3
alter rcga = 1e-3
alter rcx = 1e-3
alter rco = 1e-3

* sweep each device's gate against its drain
* A gmin of 1e-15 S cuts the whole macro's Newton iterations a point by about a third at tt and
* moves no fitted coefficient.
option gmin=1e-15
set wr_singlescale
set wr_vecnames
set columns = "v(xdut.g) v(xdut.s) v(xdut.ga) v(xdut.sa) v(xdut.xls.m) v(xdut.xlsa.m) v(vssm)"
set columns = "$columns v(xdut.xcore.x) v(rfout) v(xdut.casg) i(vcx)"
dc $sweep_main_tone
wrdata fit_main.dat $columns
dc $sweep_aux_tone
wrdata fit_aux.dat $columns
dc $sweep_cas_tone
wrdata fit_cas.dat $columns

* sweep the full range only where the deck set full_fit (the model bench's nominal runs)
* A 10 Gohm shunt on every node takes ss_cold's full sweeps from about 2000 Newton iterations a
* point to 40, and its currents (under 0.2 nA) are far below the fits' residuals.
if $?full_fit
  option rshunt=1e10
  dc $sweep_main_full
  wrdata fit_main_full.dat $columns
  dc $sweep_aux_full
  wrdata fit_aux_full.dat $columns
  dc $sweep_cas_full
  wrdata fit_cas_full.dat $columns
end

* release the clamps
alter rcg = 1e12
alter rcga = 1e12
alter rcx = 1e12
alter rco = 1e12
.endc
