# hualna

hualna is a 2.4 GHz low-noise amplifier hard macro on SKY130 at 1.8 V, for a wearable ECG patch
radio that must hear its own link through a nearby phone's and router's blockers. Its main figure
is an IIP3 of -5 dBm or better at 11 dB of gain or more, reached by derivative superposition: a
sub-threshold auxiliary nfet_01v8 shares the drain of the main nfet_01v8 of an inductively
degenerated cascode stage, and its expansive third-order coefficient cancels the main device's
compressive one. The auxiliary bias is a threshold replica less a trimmed, PTAT offset, so the
cancellation point follows process and temperature; a 3-bit static trim removes what tracking
leaves. Every block is hand-written SPICE on the kit's devices; the wake sequencer is
SystemVerilog, simulated through d_cosim and, for its supply current, as the kit's
transistor-level standard cells.

This is the first cut: the whole circuit as schematic transistors with estimated wire loads,
met at every corner on every transistor row that has a bench. The Verilog-A model, the logic's
sign-off bench and flow, the drawn core and the corner trim search are not built yet; they stand
on `signoff/pending`.

## Block diagram

```
  VDD ──┬──────────────────────────────┬──────────────────────────────┐
        │                        Ld 20 nH (Q 10) ∥ Rload 90 Ω        Cdec 10 pF
        │                              ├──────────────────── RFOUT ── next stage (150 fF)
        │                         Mcas ┤├── CASG  (bias_beta: 30 µA into a cascode replica,
        │                              │ X           2 pF MIM)
 RFIN ──┼─ Cin 2 pF ── Lg 11.5 nH ── G ┤├ Mmain 96 µm      GA ┤├ Maux 128 µm (source on VSS)
 (0 V)  │  Rin 20 kΩ       (Q 10)  │   │ S                 │    │
        │                 Cgsx 150 fF  Ls 0.6 nH (Q 10)    Caux 1 pF from G; Rba 20 kΩ
        │                 Rbm 20 kΩ    │                    │
        │           VB_MAIN ── Mmir (1:48)       VB_AUX = VREP − I_OFF·R_off(TRIM)
        │                                              VREP ── Mrep (32 units, as Maux)
        └── bias_beta: weak-inversion beta multiplier (PTAT), DC start-up, I_MAIN 48 µA,
            I_REP 500 µA, I_OFF 10 µA, CASG, POK (bias and supply good)
            bias_aux: 14-unit res_high_po string, 3-bit trim decoded by nfet switches, 3.8 mV/code
 EN ──── power-down of every bias; VB_MAIN, VB_AUX, CASG pulled to VSS
 EN, POK, CLK ── wake_seq: clock gate (run and not READY), 2-flop synchroniser, count 40 → READY
```

Ports: `hualna RFIN RFOUT EN CLK TRIM2 TRIM1 TRIM0 READY VDD VSS` (cells/hualna.spice).

| file | block |
|---|---|
| cells/lna_core.spice | Mmain, Maux, Mrep, Mmir, Mcas, power-down switches (the core to be drawn) |
| cells/lna_network.spice | MIM capacitors, res_high_po bias resistors, Rin, the load resistor |
| cells/bias_beta.spice | beta multiplier, start-up, mirror outputs, CASG, POK |
| cells/bias_aux.spice | replica offset and trim decoder |
| cells/ind_q10.spice | lumped Q = 10 coil model (off-core) |
| cells/hualna.spice | top level, wiring only |
| logic/wake_seq.sv | wake sequencer |
| benches/*.sp | the benches, plain ngspice decks; benches/meas.py and benches/post.py the measurement code |
| model/ | fitter and fit report (the Verilog-A model comes next) |
| trim/ | recorded trim codes and their generator (`make trim`) |
| signoff/ | sign-off configuration, the locked limits (copied unchanged), the pending list |
| docs/ | design notes, review table, fit report |

## Results

<!-- results -->
(filled by `make record` from the last whole sign-off run)
<!-- /results -->

## How to build and check

The project needs `signoff`, the sign-off tool of this workplace, and the tools it drives
(ngspice 45, Icarus Verilog, Yosys, Python 3 with numpy and pytest, the SKY130 kit under
`$PDK_ROOT`). `signoff run` prints a verdict as its last line; only **SIGNOFF PASS** is signed
off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

- `make` builds everything from source and runs the sign-off (`signoff run signoff/hualna.toml`).
- `make check` is what CI runs (`.ci/run` calls it): the build, the unit tests
  (`python3 -m pytest -q tests`, `tests/logic/run.sh`), the whole sign-off, and the pending list.

Other targets: `make trim` (the trim search at tt, recorded in runs/trim.md), `make fit` (the
fit report), `make logic`, `make test`.
