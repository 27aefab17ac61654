* hualna bench fixture

* read the trim codes and the cells
.include trim/codes.spice
.include cells/ind_q10.spice
.include cells/hualna.spice
* drive the corner's trim code
Vt2 t2s 0 {trim_b2*vdd}
Rt2 t2s TRIM2 1k
Vt1 t1s 0 {trim_b1*vdd}
Rt1 t1s TRIM1 1k
Vt0 t0s 0 {trim_b0*vdd}
Rt0 t0s TRIM0 1k

* bond the pads VDDM and VSSM
* The wires are bypassed until a deck sets bond = 1 with alterparam and reset.
.param bond = 0
.subckt bondwire a b
Lw a m 1n
Rw m b 0.1
Rbyp a b {bond > 0.5 ? 1e12 : 1e-6}
.ends bondwire
XBVDD VDD VDDM bondwire
XBVSS VSSM 0 bondwire

* load RFOUT and READY on the macro's ground
Cload RFOUT VSSM 150f
Cready READY VSSM 5f
XDUT RFIN RFOUT EN CLK TRIM2 TRIM1 TRIM0 READY VDDM VSSM hualna
