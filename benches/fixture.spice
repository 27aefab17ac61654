* Common bench fixture of hualna (included by every deck; the deck adds RF source, EN, CLK and
* the wake sequencer's definition, and the supply
* source Vdd: {vdd} from the corner, or a ramp).
* - the macro with its coil models, from the project's files;
* - the recorded trim code of this corner (trim/codes.spice, picked by corner_id), driven onto
*   TRIM2..0 as static logic levels through 1 kohm;
* - RFOUT loaded by the next stage's gate, 150 fF; READY by a logic gate's input and its
*   wire, 5 fF;
.include trim/codes.spice
.include cells/ind_q10.spice
.include cells/hualna.spice
Vt2 t2s 0 {trim_b2*vdd}
Rt2 t2s TRIM2 1k
Vt1 t1s 0 {trim_b1*vdd}
Rt1 t1s TRIM1 1k
Vt0 t0s 0 {trim_b0*vdd}
Rt0 t0s TRIM0 1k
Cload RFOUT 0 150f
Cready READY 0 5f
XDUT RFIN RFOUT EN CLK TRIM2 TRIM1 TRIM0 READY VDD 0 hualna
