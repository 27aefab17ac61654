lna_core gm: Mmain's transconductance on its mirror bias
* S on VSS and X held by the cascode, so RFOUT's AC current is Mmain's alone
Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Ibm VDD VB_MAIN 48u
Rbm VB_MAIN G 10k
Vin drive 0 dc 0 ac 1
Cin drive G 1u
Vcas CASG 0 1.34
Vout VDD RFOUT 0
Vga GA 0 0
Vaux VB_AUX 0 0
Vrep VREP 0 0
XDUT G GA 0 RFOUT CASG VB_MAIN VREP VB_AUX EN VDD 0 lna_core
.control
op
let id_ma = i(Vout)*1e3
let vg_v = v(G)
print id_ma
print vg_v
ac lin 1 1meg 1meg
let gm_ms = mag(i(Vout))/mag(v(G))*1e3
print gm_ms

* CPU seconds for the run record
shell sh $ROOT/benches/cpu.sh
.endc
.end
