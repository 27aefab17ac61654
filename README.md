# hualna

hualna is a 2.4 GHz low-noise amplifier hard macro on SKY130 at 1.8 V, for a wearable ECG patch
radio that must hear its own link through a nearby phone's and router's blockers. Its main figure
is an IIP3 of -5 dBm or better at 11 dB of gain or more, reached by derivative superposition: a
sub-threshold auxiliary nfet_01v8 shares the drain of the main nfet_01v8 of an inductively
degenerated cascode stage, and its expansive third-order coefficient cancels the main device's
compressive one. The auxiliary device's source sits on a tap of the source coil (the modified
method), so that its third-order current meets the main stage's in anti-phase. The main
current is held near 1.8 mA at every corner by a bias that mixes a PTAT current with a
threshold-referenced one, because the phase of the cancellation follows it. The auxiliary bias
is a threshold replica less a trimmed PTAT offset, so the cancellation point follows process and
temperature, and a 3-bit static trim removes what tracking leaves. Every block is hand-written
SPICE on the kit's devices. The core (main, auxiliary, replica and cascode devices with the
power-down switches), the beta-multiplier bias and the aux bias with its trim string are drawn
by Magic Tcl scripts, and every bench simulates their extractions. The wake sequencer is
SystemVerilog.

## Block diagram

```
  VDD ──┬──────────────────────────────┬──────────────────────────────┐
        │                        Ld 20 nH (Q 10) ∥ Rload 90 Ω        Cdec 10 pF + 14.5 Ω
        │                              ├──────────────────── RFOUT ── next stage (150 fF)
        │                         Mcas ┤├── CASG  (bias_beta: 30 µA into a cascode replica,
        │                              │ X           2 pF MIM)
 RFIN ──┼─ Cin 2 pF ── Lg 9.8 nH ─── G ┤├ Mmain 96 µm      GA ┤├ Maux 224 µm (56 units)
 (0 V)  │  Rin 20 kΩ       (Q 10)  │   │ S                 │    │
        │                 Cgsx 55 fF   Ls1 0.24 nH (Q 10)  │    │
        │                 Rbm 10 kΩ    ├── SA ─────────────┼────┘ (Maux's source on the tap)
        │                              Ls2 0.36 nH (Q 10) ── VSS
        │                 Caux 8 pF from G to GA, Rba 10 kΩ from VB_AUX to GA
        │           VB_MAIN ── Mmir (1:48)       VB_AUX = VREP + I_REP·R − I_OFF·R_off(TRIM)
        │                                              VREP ── Mrep (8 units, among Maux)
        └── bias_beta: weak-inversion beta multiplier (PTAT), DC start-up, I_MAIN 48 µA
            (PTAT plus an lvt-pfet threshold-referenced current), I_REP 100 µA, I_OFF 10 µA,
            CASG, POK (bias and supply good)
            bias_aux: one unit lifting the string 41 mV above VREP, then a 21-unit res_high_po
            string, 3-bit trim decoded by nfet switches, 11.4 mV/code at tt
 EN ──── power-down of every bias; VB_MAIN, VB_AUX, CASG pulled to VSS
 EN, POK, CLK ── wake_seq: clock gate (run and not READY), 2-flop synchroniser, count 40 → READY
```

Ports: `hualna RFIN RFOUT EN CLK TRIM2 TRIM1 TRIM0 READY VDD VSS` (cells/hualna.spice).

| file | block |
|---|---|
| cells/lna_core.spice | Mmain, Maux, Mrep, Mmir, Mcas, power-down switches (drawn) |
| cells/lna_network.spice | MIM capacitors, res_high_po bias resistors, Rin, the load resistor, Cdec |
| cells/bias_beta.spice | beta multiplier, start-up, mirror outputs, CASG, POK (drawn) |
| cells/bias_aux.spice | replica offset and trim decoder (drawn) |
| cells/ind_q10.spice | lumped Q = 10 coil model (off-core) |
| cells/hualna.spice | top level, wiring only |
| layout/ | Magic Tcl scripts that draw lna_core, bias_beta and bias_aux, their extraction and finger merge, the layout plot |
| logic/wake_seq.sv | wake sequencer |
| logic/tb/, logic/seq_sim.tcl | the sequencer's self-checking testbench, reference model and reset test |
| logic/flow/, logic/seq_flow.tcl, logic/flow.mk | the sequencer through the stock OpenROAD flow, and its routed netlist |
| benches/ | ngspice decks, the bench fixture, measurement code (meas.py, post.py) |
| model/ | the Verilog-A model (hualna.va), its network, its fit run and its bench; the fit report |
| trim/ | recorded trim codes and their generator (`make trim`) |
| runs/ | records of long runs and their generators |
| signoff/ | sign-off configurations, the locked limits (copied unchanged), the pending list |
| doc/ | datasheet, design notes, review table, fit report, plots |

## Results

The technique on transistors, on the extracted core at the recorded trim codes (runs/trim.md,
`make trim`, 2026-12-23): two -30 dBm tones at 2.440 and 2.450 GHz give an IIP3 of +11.03 dBm
at tt, 15.4 dB above the same stage with Maux off (-4.36 dBm). The other corners give +7.00
(ss_cold), +7.04 (ss_hot), +5.45 (ff_cold) and +6.49 dBm (ff_hot), 9.0 to 12.3 dB above their
aux-off stages. The trim moves IIP3 by 4.8 to 8.7 dB over its codes. ss_cold's best
code is 2 and ss_hot's 4, ff_cold's 7 and ff_hot's 3, so the shared code of each process sits
up to three codes from one of its optima (signoff/pending, trim_centre; design note 77). Over
24 fixed-seed mismatch samples at tt the worst IIP3 is +3.32 dBm, the mean +8.39 dBm and the
sigma 2.14 dB (runs/mismatch.md, `make mismatch`), because the residual is small; the aux bias
error has a sigma of 3.52 mV. Every block's shortest bench holds its rows at six crossings of
devices, passives and supply (runs/crossings.md).

The Verilog-A model (model/hualna.va: a polynomial of gate and drain voltage per device,
inside the macro's own linear network, fitted from DC sweeps of the devices in the whole macro
at each corner and mismatch sample) gives +4.41 dBm at tt and 9.2 dB of improvement, and +2.39
to +4.12 dBm at the other corners (`signoff sim signoff/hualna.toml model --corner CORNER
--samples 0`, 2026-12-23). It follows the transistors' cancellation only to about 10%, which
no longer suffices at their 30 dB residual, so it reads 6.6 dB under them at tt and the
locked agreement row stands on signoff/pending with three recorded attempts (design note 78).

A clean-clone `.ci/run` with an empty HOME took 758 s (13 minutes) on 8 cores of the
development machine at commit a095c37 (2026-12-23), with SIGNOFF PASS on signoff/lna_core.toml,
signoff/bias_aux.toml and signoff/bias_beta.toml and SIGNOFF OPEN on signoff/hualna.toml,
whose two failed rows (the model's agreement and the aux-bias error over mismatch) stand on
signoff/pending, each with three recorded attempts (design notes 78 and 80). Its 3079 CPU
seconds of hualna's simulation (3098 with the drawn blocks' own benches) need at least 6.4 minutes on 8 cores and 25.7 on 2 at that day's speed
(runs/signoff.md), against 6049 at commit 2c0469f: the wake bench stops at READY (716 against
1852, design note 83), the ramp skips its idle steps and scans fewer supplies (736 against
1660, design note 96), and the model's mismatch samples skip the power sweeps (627 against
1360, design note 95). The budget of 3000 CPU seconds is still exceeded by 98
(signoff/pending, ci_time).

Three blocks are drawn (doc/lna_core_layout.png, doc/bias_beta_layout.png,
doc/bias_aux_layout.png). signoff/lna_core.toml, signoff/bias_beta.toml and
signoff/bias_aux.toml each pass DRC, LVS and one row on that block alone (the core's
transconductance, the bias's current after a slow supply ramp, the trim step over the eight
codes), and each catches its planted layout fault. Every row of signoff/hualna.toml simulates
the three extractions. The core and bias_beta are simulated with each instance's fingers merged
back into one device, which halves the cost of the transients; at tt this changes nothing, at
ss and ff the main current by up to 5% (design notes 37 and 89). The coils, capacitors and
resistors of lna_network are simulated as their schematic. The sequencer passes its
self-checking testbench and reset test on the RTL and the synthesised gates, and the stock
OpenROAD flow routes it with no violation and positive slack at the slow and fast corners; the
transistor-level benches simulate its routed netlist. The datasheet is doc/datasheet.md.

![gain and S11 over the band at the five corners](doc/gain_s11.png)
![wake-up at tt: the output tone's amplitude in 10-cycle windows, and READY](doc/wake_tt.png)
![two-tone output spectrum at tt](doc/two_tone_tt.png)
![IIP3 against trim code at each corner](doc/iip3_trim.png)
![the model's IIP3 and gain against input power at tt](doc/model_tt.png)
![lna_core as drawn](doc/lna_core_layout.png)
![bias_beta as drawn](doc/bias_beta_layout.png)
![bias_aux as drawn](doc/bias_aux_layout.png)

<!-- results -->
From `signoff run signoff/hualna.toml` (by `make check`), 2026-12-23 09:43 UTC, commit a095c37; verdict: SIGNOFF OPEN hualna (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| voltage gain from the RFIN pin to the RFOUT node, least over 2.400 to 2.4835 GHz, extracted transistors | at least 11 | 15.856 | dB | ff_cold | 15.856 | 16.729 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| noise figure at 2.44 GHz from .noise, 50-ohm source, extracted transistors | at most 5 | 3.5676 | dB | ss_hot | 2.5086 | 3.5676 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| input reflection into 50 ohms, worst over 2.400 to 2.4835 GHz, extracted transistors | at most -7 | -13.345 | dB | ss_hot | -16.412 | -13.345 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| from two -30 dBm tones at 2.440 and 2.450 GHz, recorded trim code, model fitted at the corner | at least -5 | 2.3855 | dBm | ff_cold | 2.3855 | 4.4119 | met on the schematic | model, fitted on lna_core, bias_beta, bias_aux extracted, the rest schematic |
| the same, in every sample of a fixed-seed mismatch run at typical | at least -5 | 0.60942 | dBm | tt sample 17 | 0.60942 | 13.106 | met on the schematic | model, fitted on lna_core, bias_beta, bias_aux extracted, the rest schematic |
| EN rising to gain within 1 dB of final, whole circuit in transient, schematic transistors | at most 1000 | 524.59 | ns | ss_hot | 299.18 | 524.59 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| supply current with EN low, at 85 C, schematic transistors | at most 2 | 0.36353 | uA | ff_cold temp=85 | 0.21863 | 0.36353 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| supply power with EN high, settled, extracted transistors | at most 12 | 4.8851 | mW | tt | 4.8851 | 4.8851 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| model two-tone IIP3 less the schematic-transistor two-tone IIP3 | at least -3, at most 3 | -6.9011 | dB | tt | -6.9011 | -6.9011 | missed on the schematic | model less transistors (lna_core, bias_beta, bias_aux extracted, the rest schematic) |
| two -30 dBm tones at 2.440 and 2.450 GHz into the whole circuit, recorded trim code | at least -5 | 11.313 | dBm | tt | 11.313 | 11.313 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| gain at 2.44 GHz in transient after READY rises, whole circuit with its wake sequencer | at least 11 | 15.973 | dB | ff_cold | 15.973 | 16.997 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| READY rises after the gain has settled within 1 dB: READY time less settling time | at least 0 | 1039.3 | ns | ss_hot | 1039.3 | 1139.7 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| Edwards-Sinsky mu factor of the two-port RFIN to RFOUT, least from 0.1 to 10 GHz | at least 1 | 1.9435 |  | ss_hot | 1.9435 | 2.5073 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| beta-multiplier bias within 5% of its settled current, timed from the later of EN rising and VDD at 90%, worst of a fast ramp, a slow ramp with EN tied to VDD, and EN toggled; never starting gives no value | at most 500 | 242.82 | ns | ss_hot | 141.81 | 242.82 | met | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| mismatches between the sequencer and its reference model | at most 0 | 0 |  | tt | 0 | 0 | met | logic: RTL and synthesised gates in Icarus |
| outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | logic: RTL and synthesised gates in Icarus |
| violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met | logic: routed sky130hd gates, OpenROAD |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 18.457 | ns | tt | 18.457 | 18.457 | met | logic: routed sky130hd gates, OpenROAD |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1452 | ns | tt | 0.1452 | 0.1452 | met | logic: routed sky130hd gates, OpenROAD |
| IIP3 less that of the same stage with the auxiliary device off | at least 8 | 9.2375 | dB | tt | 9.2375 | 9.2375 | met on the schematic (stretch) | model, fitted on lna_core, bias_beta, bias_aux extracted, the rest schematic |
| input 1 dB compression point at 2.44 GHz | at least -14 | -8.577 | dBm | ss_cold | -8.577 | -5.0425 | met on the schematic (stretch) | model, fitted on lna_core, bias_beta, bias_aux extracted, the rest schematic |
| with EN tied to VDD on a 100 us supply ramp, READY rises after the gain (quasi-static, 2.44 GHz) is within 1 dB of final | at least 0 | 1598.4 | ns | ff_hot | 1598.4 | 13243 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| RFIN's DC level with EN low: the macro holds it at 0 V (Rin to VSS behind the DC block) | at least -10, at most 10 | -6.9325e-13 | mV | ff_cold temp=85 | -6.9325e-13 | 1.2281e-13 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| Edwards-Sinsky mu of RFIN to RFOUT, least from 0.1 to 10 GHz, with 1 nH and 0.1 ohm bond wires on VDD and VSS | at least 1 | 1.5195 |  | ss_hot | 1.5195 | 1.5935 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| VB_AUX less the gate voltage at which Maux carries its intended 710.3 uA, mean +- 3 sigma of 24 samples; 6.3 mV is the change of aux bias that costs 1 dB of the tt IIP3 on the quadratic through codes 2 to 4 of runs/trim.md (-3.22 dB a code squared, 11.4 mV a code) | at least -6.3, at most 6.3 | -10.269 | mV | tt, 3sigma of 24 samples | -10.269 | 10.078 | missed | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| model P1dB within 1 dB of the whole circuit's -7.86 dBm at tt, extracted core, recorded trim code (runs/p1db.md, make p1db at 443522b, 2026-12-23) | at least -8.86, at most -6.86 | -7.2915 | dBm | tt | -7.2915 | -7.2915 | met on the schematic | model, fitted on lna_core, bias_beta, bias_aux extracted, the rest schematic |
| IIP3 less that of the same stage with the auxiliary device off, model fitted at the corner, recorded trim code | at least 6 | 6.6225 | dB | ff_hot | 6.6225 | 9.435 | met on the schematic | model, fitted on lna_core, bias_beta, bias_aux extracted, the rest schematic |
| IIP3 less that of the same stage with the auxiliary device off, whole circuit, extracted core, recorded trim code | at least 13 | 15.681 | dB | tt | 15.681 | 15.681 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| two -30 dBm tones at 2.440 and 2.450 GHz into the whole circuit, extracted core, recorded trim code | at least 8 | 11.313 | dBm | tt | 11.313 | 11.313 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| from two -30 dBm tones at 2.440 and 2.450 GHz, recorded trim code, model fitted at the corner | at least 0 | 2.3855 | dBm | ff_cold | 2.3855 | 4.4119 | met on the schematic | model, fitted on lna_core, bias_beta, bias_aux extracted, the rest schematic |
| the same, in every sample of the fixed-seed mismatch run at typical | at least 0 | 0.60942 | dBm | tt sample 17 | 0.60942 | 13.106 | met on the schematic | model, fitted on lna_core, bias_beta, bias_aux extracted, the rest schematic |
| noise figure at 2.44 GHz from .noise, 50-ohm source, extracted core | at most 3.7 | 3.5676 | dB | ss_hot | 2.5086 | 3.5676 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| voltage gain from the RFIN pin to the RFOUT node, least over 2.400 to 2.4835 GHz, extracted core | at least 14 | 15.856 | dB | ff_cold | 15.856 | 16.729 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| input reflection into 50 ohms, worst over 2.400 to 2.4835 GHz, extracted core | at most -10 | -13.345 | dB | ss_hot | -16.412 | -13.345 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
| supply power with EN high, settled, extracted core | at most 5 | 4.8851 | mW | tt | 4.8851 | 4.8851 | met on the schematic | lna_core, bias_beta, bias_aux extracted, the rest schematic |
<!-- /results -->

## How to build and check

The project needs `signoff`, the sign-off tool of this workplace, and the tools it drives:
ngspice 45, OpenVAF, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its stock flow
in `$FLOW_HOME`, Python 3 with numpy and pytest (matplotlib for `make plots` only), and the
SKY130 kit under `$PDK_ROOT`. `signoff run` prints a verdict as its last line, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands on
`signoff/pending`.

- `make` builds everything from source (the sequencer's netlists, its routed netlist from the
  stock flow, the drawn blocks and their extractions) and runs the sign-off on every
  configuration: signoff/lna_core.toml, signoff/bias_aux.toml and signoff/bias_beta.toml (each
  drawn block: DRC, LVS, extraction, its own row) and signoff/hualna.toml (every row of the
  macro).
- `make check` is what CI runs (`.ci/run` calls it): the build, the unit tests
  (`python3 -m pytest -q tests`, `tests/logic/run.sh`), the whole sign-off, and the pending list.

Records of runs too long for CI: `make trim` (the trim search, runs/trim.md and
trim/codes.spice), `make mismatch` (the two-tone over 24 mismatch samples, runs/mismatch.md),
`make crossings` (each block's shortest bench at the crossings of the ranges,
runs/crossings.md), `make fit` (doc/fit-report.md), `make record` (runs/signoff.md, the
results above and the datasheet's tables, from the last sign-off run), `make plots` (the
datasheet's curves from the same run).

## Languages

| part | language | why |
|---|---|---|
| circuits | hand-written SPICE | the kit's devices, one block a file |
| sequencer | SystemVerilog | synthesised by Yosys to the kit's cells |
| layout, extraction | Tcl | Magic is driven by Tcl; the layout script draws from the kit's Tcl generators |
| benches | ngspice decks | plain decks that signoff runs at every corner |
| measurement, plots | Python with numpy (matplotlib for plots) | tone integration and least-squares fits need numpy, which Tcl lacks |
| trim search, mismatch and sign-off records | Python | they reuse the measurement code's readers and figures |
| layout plot | Python | KLayout, which renders it, is scripted in Python or Ruby |
| crossings record | Tcl | a table writer needs no numerical library, so the project's preferred language |
| logic synthesis script, routed-netlist converter | Tcl | Yosys reads Tcl |
| logic testbench and reference model | SystemVerilog | Icarus runs them on the RTL and the gates |
| logic bench and flow scripts (seq_sim, seq_flow) | Tcl | they drive Icarus, Yosys and OpenROAD, which the project drives in Tcl |
| stock flow settings | Make fragment and SDC | the stock flow reads a config.mk and Tcl constraints |
| model | Verilog-A (OpenVAF) and SPICE | OpenVAF compiles Verilog-A for ngspice; the network is SPICE like the circuits |
| model fit and bench | Python with numpy | least-squares fits and tone integration |
| unit tests | Python with pytest | `make test` collects them; they reuse the measurement code |
