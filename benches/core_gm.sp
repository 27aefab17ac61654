lna_core gm: Mmain
Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
* bias Mmain from its mirror current
Ibm VDD VB_MAIN 48u
Rbm VB_MAIN G 10k
* drive the gate
Vin drive 0 dc 0 ac 1
Cin drive G 1u
* hold the cascode and the other gates
Vcas CASG 0 1.34
Vout VDD RFOUT 0
Vga GA 0 0
Vaux VB_AUX 0 0
Vrep VREP 0 0
* place the core with S on VSS, Mmain alone on RFOUT
* tie SA to VSS too, so that Mmir's source sits where Mmain's does
XDUT G GA 0 RFOUT CASG VB_MAIN VREP VB_AUX EN VDD 0 0 lna_core
.control
* read the bias
op
let id_ma = i(Vout)*1e3
let vg_v = v(G)
print id_ma
print vg_v
* read gm at 1 MHz
ac lin 1 1meg 1meg
let gm_ms = mag(i(Vout))/mag(v(G))*1e3
print gm_ms

* record the CPU seconds
shell sh $ROOT/benches/cpu.sh
.endc
.end
