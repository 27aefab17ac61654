# hualna datasheet

hualna is a 2.4 GHz low-noise amplifier hard macro on SKY130 at 1.8 V. It is an inductively
degenerated cascode stage on nfet_01v8 whose third-order distortion is cancelled by derivative
superposition. An auxiliary nfet_01v8 (Maux) biased below threshold shares the main device's
drain, and its expansive third-order term cancels the main device's compressive one. Maux's
source sits on a tap of the source coil, so that its third-order current meets the main
stage's in anti-phase (the modified method), and its gate is driven from the main gate through
an 8 pF capacitor. Maux's gate bias is a threshold replica plus a fixed lift less an offset that
you set with a 3-bit static trim. A beta multiplier with a threshold-referenced share holds the
main current near 1.8 mA at every corner, and a small SystemVerilog sequencer raises READY once the
gain has settled. The macro is meant for a wearable radio that must keep its own link through
a nearby phone's and router's blockers.

Only the core (lna_core: the main, auxiliary, replica and cascode devices and the power-down
switches) is drawn. The bias cells and the passive network are simulated as schematics, and
the coils (Lg 9.8 nH; Ls 0.6 nH in two parts, 0.24 nH from the main source to the tap SA
and 0.36 nH from SA to VSS; Ld 20 nH) are lumped models with a Q of 10 at 2.44 GHz, outside
the drawn core. Whatever implements them, on the die or off it, must match those values with a
Q of 10 or better. The tap's place sets the phase of the cancellation, so the two parts of Ls
must hold their ratio, and a package's ground inductance counts in the lower part.

## Ports

The subcircuit is `hualna RFIN RFOUT EN CLK TRIM2 TRIM1 TRIM0 READY VDD VSS` in
cells/hualna.spice.

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | 50-ohm single-ended RF input. The macro holds it at 0 V DC through a 20 kohm resistor to VSS ahead of its 2 pF DC block, with EN high or low, so you must not drive a DC level into it. |
| RFOUT | output | Cascode drain, at VDD for DC through Ld. It drives the next stage's gate directly, which every bench models as 150 fF to VSS. |
| EN | input | 1.8 V CMOS enable. Low turns every bias current off, pulls VB_MAIN, VB_AUX and CASG to VSS and clears READY. High starts the bias. |
| CLK | input | 32 MHz 1.8 V CMOS clock for the wake sequencer. The sequencer's clock gate passes it only while EN is high and READY is low. |
| TRIM2, TRIM1, TRIM0 | input | Static aux-bias trim code, TRIM2 the MSB. Tie each pin to VDD or VSS. |
| READY | output | 1.8 V CMOS. High once the gain has settled, low as soon as EN falls. The benches load it with 5 fF. |
| VDD | supply | 1.62 to 1.98 V. |
| VSS | ground | |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| RF band | 2.400 | | 2.4835 | GHz |
| Source impedance at RFIN | | 50 | | ohm |
| Load on RFOUT | | 150 | | fF |
| CLK frequency | | 32 | | MHz |

The slow corners (ss_cold, ss_hot) pair slow devices and high-resistance, high-capacitance
passives with 1.62 V. The fast corners (ff_cold, ff_hot) pair fast devices and low passives
with 1.98 V. The cold corners are at -20 C and the hot ones at 85 C.

## Results

Each sign-off row runs at the corners named under "Ran at", and "Worst" is its worst figure
there. "Simulated on" says what each figure comes from. Transistor rows simulate the
extracted core with the rest of the macro as schematics, model rows use the Verilog-A model
fitted at the same corner and sample, and the sequencer rows run the logic. The status is the
one signoff prints. It reads "met on the schematic" because not every block of the macro is
drawn yet. The last rows are transistor figures that back the model's IIP3 rows: the
improvement that the agree bench prints beside its row, and the records of the trim search and
the mismatch run. signoff does not judge them.

<!-- results -->
| Row | Limit | Worst | Unit | Corner | Simulated on | Ran at | Status | Run |
|---|---|---|---|---|---|---|---|---|
| Gain, RFIN pin to RFOUT, least in band | at least 11 | 15.856 | dB | ff_cold | lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met on the schematic | S |
| Noise figure at 2.44 GHz (.noise) | at most 5 | 3.5676 | dB | ss_hot | lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met on the schematic | S |
| S11, worst in band | at most -7 | -13.345 | dB | ss_hot | lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met on the schematic | S |
| from two -30 dBm tones at 2.440 and 2.450 GHz, recorded trim code, model fitted at the corner | at least 0 | 2.3855 | dBm | ff_cold | model, fitted on lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met on the schematic | S |
| IIP3, every mismatch sample | at least -5 | 0.60942 | dBm | tt sample 17 | model, fitted on lna_core, bias_beta, bias_aux extracted, the rest schematic | tt, 24 mismatch samples | met on the schematic | S |
| Wake-up, EN to gain within 1 dB | at most 1000 | 524.59 | ns | ss_hot | lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met on the schematic | S |
| Supply current, EN low, 85 C | at most 2 | 0.36353 | uA | ff_cold temp=85 | lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners at temp 85 C | met on the schematic | S |
| Supply power, EN high, 1.8 V, 27 C | at most 12 | 4.8851 | mW | tt | lna_core, bias_beta, bias_aux extracted, the rest schematic | tt | met on the schematic | S |
| Model IIP3 less transistor IIP3 | at least -3, at most 3 | -6.9011 | dB | tt | model less transistors (lna_core, bias_beta, bias_aux extracted, the rest schematic) | tt | missed on the schematic | S |
| IIP3, whole circuit on transistors | at least -5 | 11.313 | dBm | tt | lna_core, bias_beta, bias_aux extracted, the rest schematic | tt | met on the schematic | S |
| Gain after READY, whole circuit in transient | at least 11 | 15.973 | dB | ff_cold | lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met on the schematic | S |
| READY less gain settling time | at least 0 | 1039.3 | ns | ss_hot | lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met on the schematic | S |
| Stability mu, 0.1 to 10 GHz | at least 1 | 1.9435 |  | ss_hot | lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met on the schematic | S |
| Bias start-up time | at most 500 | 242.82 | ns | ss_hot | lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met | S |
| Sequencer mismatches against its reference model | at most 0 | 0 |  | tt | logic: RTL and synthesised gates in Icarus | one run, no corner | met | S |
| Sequencer outputs unknown after reset | at most 0 | 0 |  | tt | logic: RTL and synthesised gates in Icarus | one run, no corner | met | S |
| Sequencer routing violations | at most 0 | 0 |  | tt | logic: routed sky130hd gates, OpenROAD | one run, no corner | met | S |
| Sequencer setup slack, slow and fast | at least 0 | 18.457 | ns | tt | logic: routed sky130hd gates, OpenROAD | one run, no corner | met | S |
| Sequencer hold slack, slow and fast | at least 0 | 0.1452 | ns | tt | logic: routed sky130hd gates, OpenROAD | one run, no corner | met | S |
| IIP3 less that with Maux off | at least 8 (stretch) | 9.2375 | dB | tt | model, fitted on lna_core, bias_beta, bias_aux extracted, the rest schematic | tt | met on the schematic (stretch) | S |
| Input 1 dB compression point | at least -14 (stretch) | -8.577 | dBm | ss_cold | model, fitted on lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met on the schematic (stretch) | S |
| READY less gain settling, 100 us supply ramp | at least 0 | 1598.4 | ns | ff_hot | lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met on the schematic | S |
| RFIN DC level, EN low, 85 C | at least -10, at most 10 | -6.9325e-13 | mV | ff_cold temp=85 | lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners at temp 85 C | met on the schematic | S |
| Stability mu with 1 nH bond wires | at least 1 | 1.5195 |  | ss_hot | lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met on the schematic | S |
| Aux bias error from mismatch, mean +- 3 sigma | at least -6.3, at most 6.3 | -10.269 | mV | tt, 3sigma of 24 samples | lna_core, bias_beta, bias_aux extracted, the rest schematic | tt, 24 mismatch samples | missed | S |
| model P1dB within 1 dB of the whole circuit's -7.86 dBm at tt, extracted core, recorded trim code (runs/p1db.md, make p1db at 443522b, 2026-12-23) | at least -8.86, at most -6.86 | -7.2915 | dBm | tt | model, fitted on lna_core, bias_beta, bias_aux extracted, the rest schematic | tt | met on the schematic | S |
| IIP3 less that of the same stage with the auxiliary device off, model fitted at the corner, recorded trim code | at least 6 | 6.6225 | dB | ff_hot | model, fitted on lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met on the schematic | S |
| IIP3 less that of the same stage with the auxiliary device off, whole circuit, extracted core, recorded trim code | at least 13 | 15.681 | dB | tt | lna_core, bias_beta, bias_aux extracted, the rest schematic | tt | met on the schematic | S |
| two -30 dBm tones at 2.440 and 2.450 GHz into the whole circuit, extracted core, recorded trim code | at least 8 | 11.313 | dBm | tt | lna_core, bias_beta, bias_aux extracted, the rest schematic | tt | met on the schematic | S |
| from two -30 dBm tones at 2.440 and 2.450 GHz, recorded trim code, model fitted at the corner | at least 0 | 2.3855 | dBm | ff_cold | model, fitted on lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met on the schematic | S |
| the same, in every sample of the fixed-seed mismatch run at typical | at least 0 | 0.60942 | dBm | tt sample 17 | model, fitted on lna_core, bias_beta, bias_aux extracted, the rest schematic | tt, 24 mismatch samples | met on the schematic | S |
| noise figure at 2.44 GHz from .noise, 50-ohm source, extracted core | at most 3.7 | 3.5676 | dB | ss_hot | lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met on the schematic | S |
| voltage gain from the RFIN pin to the RFOUT node, least over 2.400 to 2.4835 GHz, extracted core | at least 14 | 15.856 | dB | ff_cold | lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met on the schematic | S |
| input reflection into 50 ohms, worst over 2.400 to 2.4835 GHz, extracted core | at most -10 | -13.345 | dB | ss_hot | lna_core, bias_beta, bias_aux extracted, the rest schematic | the 5 corners | met on the schematic | S |
| supply power with EN high, settled, extracted core | at most 5 | 4.8851 | mW | tt | lna_core, bias_beta, bias_aux extracted, the rest schematic | tt | met on the schematic | S |
| IIP3, whole circuit, recorded codes | at least -5 | 5.45 | dBm | ff_cold, code 4 | lna_core, bias_beta, bias_aux extracted, the rest schematic | tt, ss_cold, ss_hot, ff_cold, ff_hot, each code | record | T |
| IIP3 less that with Maux off, whole circuit | at least 8 (stretch) | 15.68 | dB | tt | lna_core, bias_beta, bias_aux extracted, the rest schematic | tt | printed by agree | S |
| IIP3, whole circuit, mismatch samples | at least -5 | 3.32 | dBm | tt, sample 17 | lna_core, bias_beta, bias_aux extracted, the rest schematic | tt, 24 of 24 samples ran | record | M |

Runs: S is `signoff run signoff/hualna.toml` (by `make check`), 2026-12-23 09:43 UTC, commit a095c37; its verdict was SIGNOFF OPEN hualna (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals. T is the trim search, `make trim` (trim/pick.py), 2026-12-23, commit 74a0420, extracted core (runs/trim.md). M is the mismatch run, `make mismatch` (runs/mismatch.py), 2026-12-23, commit 39e703c, extracted core (runs/mismatch.md). signoff judges neither the records nor the figures that agree prints beside its rows.
<!-- /results -->

## Curves

Every curve comes from the run folders of run S, the same sign-off run as the table above,
except the IIP3 against trim code, which is run T, and the layouts.

![Gain from the RFIN pin to RFOUT and S11 over the band at the five corners](gain_s11.png)

*Gain and S11 over the band at the five corners (ac bench, run S). The dashed lines are the
limits.*

![RFOUT spectrum of the two-tone test at tt](two_tone_tt.png)

*RFOUT spectrum at tt with two -30 dBm tones at 2.440 and 2.450 GHz, at the recorded trim
code (agree bench, run S). Each line is the complex amplitude over the last 100 ns of the run,
a whole period of the 10 MHz spacing, so the tones do not leak into each other. The lines
outside IM3 and IM5 show the simulation's floor.*

![Whole-circuit IIP3 against trim code at each corner](iip3_trim.png)

*Two-tone IIP3 of the whole circuit against trim code at each corner, with the recorded codes
circled (trim search, run T, extracted core).*

![Model IIP3 against tone power, and gain against input power at tt](model_tt.png)

*Left, the Verilog-A model's IIP3 against the power of each tone at tt (model bench, run S).
Right, the gain against the power of one tone at tt, the model's (run S) beside the whole
circuit's with the extracted core (`make p1db`, runs/p1db.md, 2026-12-23, commit 443522b),
with lines 1 dB either side of the transistors' small-signal gain. The transistors compress by
1 dB at -7.86 dBm at tt, -8.95 dBm at ss_cold and -5.87 dBm at ff_hot. The model's
polynomials for this sweep are of order 7, fitted over the swing at compression; it expands by
up to 0.4 dB at tt where the transistors do not, and compresses 0.57 dB later.*

![Wake-up at tt](wake_tt.png)

*Wake-up at tt (wake bench, run S). The output tone's amplitude is taken in 10-cycle windows
after EN rises, and READY is drawn scaled below it.*

![lna_core as drawn](lna_core_layout.png)

*lna_core as drawn by layout/ (`make layout-plot`), 1269 um2.*

![bias_aux as drawn](bias_aux_layout.png)

*bias_aux as drawn (`make layout-bias-aux-plot`), 81.7 by 23.4 um: the string of 22
res_high_po units with a dummy at each end, the switch tree under its taps, and the IOFF
mirror.*

![bias_beta as drawn](bias_beta_layout.png)

*bias_beta as drawn (`make layout-bias-beta-plot`), 99.7 by 128.1 um: the common-centroid
nfet core and pfet mirror arrays, the interleaved RB and RK strings, the start-up and the
supply detector.*

## Trim

The trim sets VB_AUX to the replica's VREP plus one resistor unit of the replica's current
(41 mV at 27 C) less three units of I_OFF a code (about 11.4 mV a code at 27 C), so code 3 sits
near VREP and a higher code lowers Maux's bias. Both terms are proportional to absolute
temperature, because the currents that set them are copies of the beta multiplier's.

`make trim` picks the codes. It runs the whole-circuit two-tone of the agree bench at every
corner with each of the eight codes, in a copy of the project on the extracted core, and gives
each process the code whose worse corner has the highest IIP3. It writes runs/trim.md and
trim/codes.spice, and CI simulates every corner with the recorded code of its process. The
table gives the recorded code of each corner and what it costs against the other codes.

<!-- trim -->
| Corner | Recorded code | TRIM2..0 | IIP3 at the code (dBm) | IIP3 over codes 0 to 7 (dBm) | IIP3 with Maux off (dBm) |
|---|---|---|---|---|---|
| tt | 3 | 011 | 11.03 | 2.30 to 11.03 | -4.36 |
| ss_cold | 4 | 100 | 7.00 | 3.11 to 8.26 | -5.25 |
| ss_hot | 4 | 100 | 7.04 | 1.01 to 7.04 | -4.38 |
| ff_cold | 4 | 100 | 5.45 | 1.47 to 6.30 | -4.48 |
| ff_hot | 4 | 100 | 6.49 | 2.24 to 7.08 | -2.54 |

From the trim search, `make trim` (trim/pick.py), 2026-12-23, commit 74a0420, extracted core (runs/trim.md), whose codes trim/codes.spice sets.
<!-- /trim -->

In run T the trim moves IIP3 by 4.8 to 8.7 dB over its codes, and tt's peak is sharp: one code
either side of code 3 costs about 3 dB. The cold and hot corners of a process do not share
their best code. ss_cold is best at code 2 and ss_hot at 4, ff_cold at 7 and ff_hot at 3, so
a part trimmed at one temperature loses 1 to 2 dB at the other.

On silicon you know the process only roughly, so you trim each part or each lot as follows:

1. Bring the macro up as described below, with code 3.
2. Feed two -30 dBm tones at 2.440 and 2.450 GHz from a 50-ohm source and measure RFOUT with
   a high-impedance probe or through the next stage.
3. Take IIP3 = Pin + (P_fund - P_IM3) / 2, with Pin the available power of each tone, P_fund
   the mean of the two fundamentals and P_IM3 the worse of the two sidebands at 2.430 and
   2.460 GHz.
4. Repeat for codes 0 to 7 at the coldest and the hottest temperature of your product, and keep
   the code whose worse temperature gives the highest IIP3. This is the rule that `make trim`
   applies to the corners.
5. Tie TRIM2..0 to that code.

## Bring-up

You start with EN low, CLK stopped and the trim pins tied. Then:

1. Apply VDD. With EN low only leakage flows, RFIN sits at 0 V and RFOUT at VDD.
2. Start CLK at 32 MHz.
3. Raise EN. The beta-multiplier starts, and its bias-good flag POK rises once the bias current
   is near its nominal and VDD is high enough for the gain to settle. The sequencer
   synchronises EN and POK through two flops, counts 40 CLK cycles (1.25 us at 32 MHz) and
   raises READY. READY falls as soon as EN falls, and the next rise of EN starts the count
   again.
4. Measure the supply current first. With EN low it should be near the off current in the table
   below, and with EN high near the current given under the tables. A current far from it points
   to a dead or a stuck bias, not to the RF path.
5. Check the RFOUT DC level and READY's delay from EN on a scope, then the gain and S11 with a
   network analyser at a low drive such as -40 dBm, then the two-tone and the trim.

You can also tie EN to VDD and ramp the supply. READY then rises only after the gain has settled,
which the sign-off shows on a 100 us ramp (the row on the supply ramp).

The table below gives, for each corner, the main branch current, the bias start-up time, the
time to gain within 1 dB of final and READY, both from EN rising, and the off current at 85 C.
The DC levels of the internal nets are for probing a test die and for checking your own
simulation against these runs.

<!-- bring-up -->
| Corner | Process | VDD (V) | Temperature (C) | R and C | Main branch (mA) | Bias start (ns) | Gain settled (ns) | READY (ns) | Off current, same at 85 C (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | nominal | 1.799 | 186 | 414 | 1501 | 0.252 |
| ss_cold | ss | 1.62 | -20 | high R, high C | 1.884 | 215 | 520 | 1626 | 0.219 |
| ss_hot | ss | 1.62 | 85 | high R, high C | 1.810 | 243 | 525 | 1564 | 0.219 |
| ff_cold | ff | 1.98 | -20 | low R, low C | 1.771 | 142 | 307 | 1439 | 0.364 |
| ff_hot | ff | 1.98 | 85 | low R, low C | 1.816 | 181 | 299 | 1439 | 0.364 |

| Net at tt, EN high | DC level (V) |
|---|---|
| VDD | 1.800 |
| RFOUT | 1.744 |
| VB_MAIN (and G) | 0.845 |
| S (Mmain's source) | 0.002 |
| VREP | 0.704 |
| VB_AUX (and GA) | 0.711 |
| CASG | 1.340 |
| POK | 1.800 |

At tt the macro draws 2.71 mA (4.89 mW at 1.8 V, supply bench), of which 1.80 mA is the main branch.

All from S, `signoff run signoff/hualna.toml` (by `make check`), 2026-12-23 09:43 UTC, commit a095c37: the main branch current is printed by the ac bench, the start by startup, the settling and READY times (from EN rising) by wake's post script, the off current and the power by supply, and the DC levels are the first initial transient solution in agree/tt/run.log (aux on, recorded code).
<!-- /bring-up -->

## Package and board

The VSS bond wire adds to the source coil Ls, and with the supply bond wires the input match
and the gain move. Keep the inductance from VSS to your board's ground low, or take it out of
Ls. The table gives the bond-wire case that the ac and stab benches run at each corner.

<!-- package -->
| Corner | Gain, least in band (dB) | S11, worst in band (dB) | mu, 0.1 to 10 GHz |
|---|---|---|---|
| tt | 21.23 | -8.22 | 1.56 |
| ss_cold | 21.72 | -8.66 | 1.53 |
| ss_hot | 21.40 | -8.85 | 1.52 |
| ff_cold | 19.80 | -7.38 | 1.55 |
| ff_hot | 19.79 | -7.58 | 1.59 |

From S, `signoff run signoff/hualna.toml` (by `make check`), 2026-12-23 09:43 UTC, commit a095c37: the second case of the ac and stab benches, with 1 nH and 0.1 ohm in series with each of VDD and VSS. S11 stays within the bare macro's limit of -7 dB.
<!-- /package -->

## Noise

The noise figure comes from ngspice's .noise analysis at 2.44 GHz, a small-signal analysis at
the operating point. ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise that the clocked sequencer adds is not in the figure. The sequencer's
flops stop at READY, because the clock gate closes. Note that the gate's own input still
switches with CLK, and that harmonics 75, 76 and 77 of 32 MHz (2.400, 2.432 and 2.464 GHz) lie
in the band. No run here estimates that coupling, so stop CLK after READY where your system
allows it.

## How this datasheet is made

The tables between the generated markers come from `make record` (runs/record.py), and the
curves from `make plots` (doc/plots.py), both after a whole sign-off run by `make` or
`make check`. Run both after the same sign-off run, so that the tables and the curves name the
same run. The model's curves read build/signoff/hualna/spec/model/tt/, and
`python3 doc/plots.py --model-dir DIR` reads another run folder of the model bench.
