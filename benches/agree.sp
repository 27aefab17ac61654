hualna agree: whole-circuit two-tone IIP3 at the recorded trim code, with Maux on and off
* Two tones of -30 dBm available power each (EMF 20 mV peak into 50 ohm) at 2.440 and
* 2.450 GHz into RFIN; RFOUT carries the 150 fF gate load. EN high from the start (the
* operating point is the enabled one), CLK held low; the sequencer is the kit's cells.
* Run 1: the circuit as it is. Run 2: the same stage with Maux off: VB_AUX is pulled to VSS by
* a bench resistor (1 Tohm in run 1, 1 ohm in run 2), so Maux stays in place with its
* capacitance but carries no current.
* A linear reference network (the input's coil, a capacitor and resistors, no devices) is
* driven by a copy of the two tones in the same transient, on the same time steps: the IM3
* that the post script finds at its output is the run's numerical floor.
* Window: 100 ns (a whole period of the 10 MHz spacing; both tones on whole cycles) after 45 ns
* of settling (the coupling networks' taus are <= 20 ns).
* Tolerances and step (design notes item 33): the linear reference shows the measurement's floor
* but not the Newton error, which on RFOUT's 1.75 V is reltol x 1.75 V against an IM3 of about
* 40 uV. At reltol 1e-5 the IIP3 moved with the step (+1.69, +1.45, +0.29 dBm at 2, 1, 0.5 ps);
* at reltol 1e-6 it holds (+1.59 dBm at 1 ps, +1.60 at reltol 1e-7): reltol 1e-6, 1 ps.
.include benches/fixture.spice
Vdd VDD 0 {vdd}
.include build/logic/wake_seq_tr.spice
.param ptone = 0.02
Vtone1 src 0 dc 0 sin(0 {ptone} 2.44e9 0 0 0)
Vtone2 src2 src dc 0 sin(0 {ptone} 2.45e9 0 0 0)
Rs src2 RFIN 50
Ven ens 0 {vdd}
Ren ens EN 1k
Vclk clks 0 0
Rclk clks CLK 1k
Raoff xdut.vb_aux 0 1e12
* linear reference: the same source into 50 ohm, Lg's model, 0.35 pF, and a 50-ohm load
Vl1 lsrc 0 dc 0 sin(0 {ptone} 2.44e9 0 0 0)
Vl2 lsrc2 lsrc dc 0 sin(0 {ptone} 2.45e9 0 0 0)
Rl1 lsrc2 lin 50
XLl lin lmid ind_q10 L=11.5n
Cl1 lmid 0 0.35p
Rl2 lmid 0 50
.save v(RFOUT) v(RFIN) v(lmid) v(xdut.xls.m)
.control
option reltol=1e-6 abstol=1e-13 vntol=1e-8
set wr_singlescale
set wr_vecnames
op
let imain = v(xdut.xls.m) / (2*pi*2.44e9*0.6e-9/10)
let imain_ma = imain*1e3
print imain_ma
if imain > 0.9e-3
  tran 1p 145n 0 1p
  wrdata agree_on.dat v(RFOUT) v(RFIN) v(lmid)
  alter Raoff = 1
  tran 1p 145n 0 1p
  wrdata agree_off.dat v(RFOUT) v(RFIN) v(lmid)
else
  echo "bias dead: main branch current below half of its nominal 1.8 mA; no figures"
end
.endc
.end
