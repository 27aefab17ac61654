# hualna design notes

Each design failure met on the way, with its cause and its fix, and each recorded attempt at a
missed limit. Runs named here are `signoff sim signoff/hualna.toml BENCH --corner CORNER` unless
another command is given; "exploration" runs used the same kit models in plain ngspice decks
outside the repository, with ideal bias sources standing in for bias_beta and bias_aux, and are
not reproducible from the repository (their figures are marked so).

## Core (lna_core, lna_network, the coils)

1. **Shared-Ls derivative superposition stalls near 5 dB.** With Maux's source on the main
   source node S (the plain derivative-superposition circuit), the best two-tone IIP3 over a
   sweep of the aux bias was about 5.5 dB above the aux-off stage's (exploration, tt,
   2026-12-21, Maux 96 um, RL 60 ohm). Cause: both devices' second-order products (2f and
   f2-f1) flow through the shared Ls and remix into IM3 at a phase the aux's K3 cannot cancel
   (the design review's R8; the sidebands came out unequal, the sign of a second-order
   contribution). Fix: Maux's source on VSS (modified derivative superposition, the plan's
   fallback). The same sweep then reached about 7 dB (exploration), and the whole circuit gives
   6.0 dB at the recorded code 1 (`make trim`, runs/trim.md). Both stop short of the stretch
   row's 8 dB; the attempts are recorded below.
2. **A quarter-width Maux cannot reach Mmain's K3.** Point derivatives of one 10 um device at
   tt (exploration) put the aux's expansive gm3/6 on the exponential flank (Vgs 0.60 to 0.68 V)
   at 0.6 to 1.5 mA/V^3 per um, near or below the main's -1.2 mA/V^3 per um at the exploration's main
   bias of 0.86 V; a 24 um Maux would need a bias near its K3 peak, the flat region where the
   trim does nothing (R4). The fits over the +-80 mV window at the real bias (Mmain at 0.84 V)
   later gave a much smaller main K3 (items 3 and 4), so what sized Maux is the whole-circuit
   two-tone, not the fits. Fix: Maux of 32 units (128 um), biased at about 2 uA/um (Vgs ~0.67 V
   at tt), on the flank. Exploration sweeps at tt with RL = 90 ohm:
   48 um best IIP3 -0.6 dBm, 96 um +2.8 dBm, 128 um +4.1 dBm, 144 um +4.6 dBm, aux off
   -4.5 dBm; 128 um keeps the aux's added capacitance and current moderate.
3. **The fits and the two-tone disagree on the aux's optimum.** The least-squares fits over the
   +-80 mV window (doc/fit-report.md, `make fit`) put K3_aux = -K3_main below Vgs 0.60 V for
   128 um, while the whole-circuit two-tone is best near 0.665 to 0.68 V (the recorded code 1
   gives VB_AUX 0.680 V). There the fitted K3_aux is 2.6 times |K3_main| when both are referred
   to the main gate's swing: Maux sees 0.85 of V(G) through the Caux divider (about 180 fF on
   GA) and Mmain 0.99 of it through its degeneration (AC runs of the fit report). At the
   devices' own gates the ratio reads 4.0, which the first fit report compared. Likely cause
   of the rest (to be shown by the model): the main device's K2 feeding back through its
   degeneration and the input network adds an equivalent compressive K3 that a bare
   per-device polynomial misses. Consequence: the model must carry K2 through the real linear
   network (R8), and the aux is sized from the two-tone, with the fits as the record of the
   devices. Open.
4. **Mmain is only weakly compressive at the cold corners.** The fit report at each corner's
   own bias gives K3_main (fitted over +-80 mV) of -35 mA/V^3 at tt but -15 at ss_cold and -12 at
   ff_cold: the 80 mV window straddles the gm3 zero crossing (about 0.80 V at tt) from a bias of
   0.82 to 0.87 V. It is negative at every corner, so the aux still has something to cancel, but
   R7 asks for clearly compressive. Candidate fix (not made yet): a higher current density in
   Mmain (for example 16 units at about 2.9 mA, Cgsx raised to keep Q_in), which costs about
   2 mW. Open, listed on signoff/pending under the model's corners.
5. **The input match sat at 2.35 GHz.** With Lg = 12.5 nH the S11 minimum fell below the band
   (S11 -15.7 to -11.4 dB over the band, exploration). Fix: Lg = 11.5 nH; S11 -15.7 to -16.8 dB
   in the exploration run, -15.7 dB worst at tt on the real bias (ac, tt).
6. **The main-branch sense read zero.** The decks first took the main current from the drop
   between S and the coil model's inner node, which is the ideal inductor: zero at DC. Fix: the
   drop across the coil model's loss resistor (0.92 ohm for 0.6 nH at Q = 10).
7. **Fit runs without the kit's compatibility mode give 20% more current.** model/fit_report.py
   first ran ngspice from the project root, with no .spiceinit: nfet_01v8 then gave 2.24 mA at
   the bias where the sign-off runs give 1.83 mA. Cause: `ngbehavior=hsa` (set in the sign-off
   tool's start-up file) changes how the kit's model cards are read. Fix: the fit script writes
   the same start-up lines into its scratch folder.
8. **Default Newton tolerances bias a fitted K3 by about 2%.** Found by the measurement tests
   (tests/test_meas.py): a DC sweep at default tolerances puts K3 off by 1.7%. The fit sweeps
   use reltol 1e-7, vntol 1e-12, abstol 1e-15.

## Attempts at the stretch row iip3_improvement (>= 8 dB at tt)

The row is the model's figure (the model is not built yet); the transistor two-tone (agree)
prints the same difference, improvement_tr_db, for the whole circuit, and beside it the part
that Maux's linear gain and its effect on the main gate drive alone give (improvement_linear_db,
IIP3 = const + G/2 - 1.5 A in dB of gain G and drive A) and the rest, cancellation_db. On the
extracted core at tt, code 1, the improvement is 4.79 dB: 0.26 dB linear and 4.53 dB of
cancellation (`make check`, 2026-12-22, runs/signoff.md). On the schematic core it is 5.32 dB
with 5.73 dB of cancellation, the aux-on run having 1.1 dB more drive (runs/trim.md). The first
landing's 6.0 dB (IIP3 +1.59 dBm, aux off -4.39 dBm) was on the schematic before the match was
retuned for the drawn core (item 35), which raised the input's gate swing. Each attempt below
is one run of `signoff sim signoff/hualna.toml agree --corner tt` in a scratch copy of the
project at commit 459fd4c with the change named, 2026-12-21; none was adopted. Those runs used
the bench's tolerances of then (reltol 1e-5, 2 ps step), which item 33 shows to read the aux-on
IIP3 about 0.1 dB high at this design; the attempts compare among themselves at one setting
(the baseline there: +1.69 dBm, 6.1 dB).

- Analysis first. The complex IM3 phasors of the aux-on and aux-off runs (codes 0, 1, 4 and 7
  of `make trim` at the converged settings, read by `python3 model/im3_phase.py ON.dat OFF.dat`
  on each code's agree_on.dat and agree_off.dat) show the aux's contribution at 81 to 98% of
  the main stage's IM3 in magnitude but 12 to 17 degrees off anti-phase. However its magnitude is set, the best residual
  is then 11 to 13 dB below the main stage's IM3, about 6 dB of IIP3: the trim moves the
  magnitude only, which is why the eight codes lie within 0.45 dB of each other. 8 dB needs the
  phase error below about 9 degrees. A likely source of the phase (not yet shown by a run) is Mmain's source
  degeneration: Mmain sees V(G) - V(S), Maux (source on VSS) sees V(GA), about V(G).
- Attempt 1, lower baseband impedance at the gates (the f2 - f1 remix): Rbm and Rba 5 kohm,
  Cvbm and Cvba 10 pF: IIP3 +2.35 dBm, improvement 6.26 dB.
- Attempt 2, Maux's source on a tap of Ls (0.6 nH split in two coils), tap at 0.15 / 0.30 /
  0.45 nH from S: improvement 5.18 / 5.97 / 6.54 dB (IIP3 +0.99 / +1.71 / +2.21 dBm).
- Attempt 3, a phase lag in the aux's gate drive (a resistor of 100 / 200 / 400 ohm between
  Caux and GA): improvement 6.86 / 4.89 / 2.36 dB (IIP3 +2.94 / +1.32 / -0.83 dBm); the gain
  falls by 0.7 to 2.2 dB with it.

None reached 8 dB. Next candidates: a lead network instead of a lag (attempt 3
moved the wrong way beyond 100 ohm), and the tap of attempt 2 combined with a re-picked code.

## Bias (bias_beta, bias_aux)

9. **Pfet threshold climbs with length.** The kit's pfet_01v8 is near 0.6 V at L = 0.15 um and
   near 1.0 V at L >= 0.5 um; mirrors are at L = 0.35 um so the core has headroom at 1.62 V.
10. **Short pfets leak.** At L = 0.15 um about 45 nA/um at ff 85 C; every logic pfet in the
    bias cells is L = 0.25 um (bias_beta leaks 0.9 nA at ff_hot with EN low).
11. **Slow-ramp start took 1.3 us.** Without cascodes IMAIN moved 5.8% from 1.62 to 1.8 V, so it
    came within 5% long after VDD passed 90%. Wide-swing cascodes: 1.7%.
12. **A 1:1 cascode bias locked the core at any current.** Biasing the cascode-gate diode at 4x
    the cascodes' density restored the loop gain.
13. **Start-up stuck twice.** An nfet injecting from VGP to VGN was blocked with the cascode
    gate high, and at ss -20 C with VDD 1.36 to 1.47 V it conducted backwards into a half-on
    state. Fix: a one-way follower from VDD into VGN, a weak pull-down on VGP and one on the
    cascode gate.
14. **Start-up overshoot.** A strong VGP pull-down (L = 1) gave a 2.3x IMAIN overshoot; L = 4
    gives <= 3% and 118 to 238 ns (startup, five corners).
15. **POK glitched once in a ramp** (150 ns at VDD ~0.95 V, ss -20 C) while the start-up was
    injecting. Fix: the comparator node is clamped low while the start-up is active.
16. **PMOS mismatch too large.** A 10/0.35 pfet pair gives 7% current sigma (IMAIN sigma 8%,
    offset sigma 3.9 mV). Fix: 0.15 V of source degeneration: IMAIN sigma 2.3 to 2.6%, offset
    sigma about 1.3 mV (30 samples at tt, a scratch mismatch run of the bias alone).
17. **The first bias_aux tapped VB_AUX through its switch tree**: 75 to 110 kohm of source
    resistance at ss -20 C. Fix: the sink's current goes through the tree and VB_AUX is the
    string's bottom end (4.8 to 6.1 kohm at every corner).
18. **A start-up fault that cuts one injection device still starts** (316 ns with SIN cut,
    454 ns with SVP cut, both under the row's 500 ns). The planted fault cuts both; and the
    `.op` from a zero-current nodeset reaches the on state even with the start-up cut (gmin
    stepping), so only the transient cases catch a dead start-up.

## Sequencer (logic)

19. **RTL flops at power-up.** A flop process with an asynchronous clear acts only on an edge,
    so a run held low from time 0 gave it no negedge and left it X, where the kit's flops clear
    on the level. The RTL now takes the clear from an always_comb copy of run, which reaches the
    flops as a falling edge at time 0 (item 54). The unit test drives EN and POK from X to 0 at
    1 ns.
20. **An ADC bridge with a band doubles the clock** (0 -> X -> 1 is two rising edges in
    Verilog). One threshold at VDD/2.
21. **d_cosim's time step is the Verilog precision**: with 1ns/1ns every output came about
    0.9 ns late. `timescale 1ns/1ps.
22. **Bridge delays default to 1 ns**: set explicitly (10 ps in, 0.6 ns d_cosim, 100 ps edges).
23. **Yosys write_spice pin order** follows the blackbox module, which differs from the kit's
    subcircuits and lacks supplies; logic/synth.tcl builds the blackboxes from the kit's
    .subckt lines and ties the supplies.
24. **The clock gate's own clock inverters draw 0.23 uA** with EN low and CLK running (tt); the
    logic's leakage alone is 0.4 nA. It is within the logic's 0.3 uA share of the off-current
    budget (supply, 85 C: 0.21 to 0.30 uA for the whole macro at the five corners). An AND of
    CLK with EN ahead of the gate would remove it (1.8 nA, scratch run) at the cost of strict
    glitch freedom; not taken.
25. **`tran 20p` aborted** the transistor-level logic check at a POK breakpoint ("timestep too
    small"); steps of 0.1 to 0.5 ns run and agree within 1%.

## Wake-up and READY

26. **With EN tied to VDD on a 100 us ramp, READY rose before the gain settled.** The
    sequencer's clear was EN low only; POK (bias current above 0.84 of nominal) rose at VDD
    about 1.25 V, and READY came 42 clocks later at 70.5 us (VDD 1.27 V), while the quasi-static
    gain reached 1 dB of final only at VDD 1.32 V (73.3 us): ramp_ready_lag_ns = -2825
    (ramp, tt, 2026-12-21). Cause: POK watched the bias core, but the gain is limited by the
    cascode's and the mirrors' headroom until VDD is higher. Fix: item 27.
27. **POK now also waits for the supply.** A detector in bias_beta compares VDD with a long
    PMOS's Vsg plus a PTAT drop (a copy of the core current in the core's resistor material),
    with about 60 mV of hysteresis, enabled by EN (1.4 to 3.0 uA on, nothing off). Threshold
    rising / falling on a 100 us ramp of the bias cell alone: tt 1.48 / 1.42 V, ss_cold
    1.50 / 1.46, ss_hot 1.43 / 1.37, ff_cold 1.52 / 1.46, ff_hot 1.44 / 1.38; mismatch sigma 13
    to 15 mV (30 samples a corner, scratch runs of the bias cell). At least 116 mV below the
    lowest own supply (ss, 1.62 V) and at least 70 mV above the gain's 1 dB supply (ff_hot:
    1.44 V against 1.37 V; 140 to 170 mV at the other corners; ramp_settle_vdd in runs/signoff.md). The ramp row's
    figures are in runs/signoff.md. On the way:
    - a 0.5/2 um reference on VGN moved the threshold from 1.38 V (ss) to 1.60 V (ff): a
      narrow, short device shifts unlike M1; a 5/8 unit holds the ratio within 3.5%;
    - a 2/0.35 PMOS sense pair gave 75 mV of threshold sigma; 8/4 gives 14 mV;
    - with a 1.2 uA reference the detector drew 5.2 uA at ff 1.98 V; halved;
    - POK glitched near VDD 0.78 V at ss_hot in 2 of 20 mismatch samples (the cell before the
      detector did too, same seed): the comparator node rises as the start-up lets go while Y
      still floats; Y is now clamped low while the start-up injects (none of 30 samples a
      corner glitched between 0.7 and 1.3 V).
28. **READY floats near 0.6 VDD below 0.6 V of supply** (ss_cold, 0.4 to 0.58 V), where no
    device conducts more than the ramp's displacement current; the ramp bench read it as a
    READY rise at 27 us even with POK tied low. No receiving gate on the same supply resolves
    a level there (the kit's cells are characterised from 1.28 V), so the bench reads READY
    from VDD = 0.9 V up, and READY carries a 5 fF gate load in every bench.

## Benches and measurement

29. **Straight-line interpolation between transient points is not good enough** for a -90 dBc
    floor: -95 dBc at 1 ps steps, -76 dBc at 5 ps, when the step size follows the tone beat.
    The tone measurement integrates a local cubic (floor -188 dBc on ngspice's own output).
30. **A bench source named like a fixture source** (Vt1, the tone and the trim bit) stopped the
    agree deck ("device already exists"). Tones are Vtone1 and Vtone2.
31. **B-source powers.** `x^3`, `x**3` and `pow(x,3)` return |x|^3 for negative x in ngspice 45;
    `pwr(x,3)` and `x*x*x` keep the sign (measurement tests; matters for the model's decks).
32. **ngspice control variables swallow a following dot**: `ramp_gain_$vk.dat` reads the
    variable `vk.dat`; `{$vk}` delimits it.
33. **The two-tone IIP3 moved with the time step at reltol 1e-5.** The agree bench at tt, code 1:
    +1.69 / +1.45 / +0.29 dBm at a 2 / 1 / 0.5 ps maximum step (the aux-off stage stayed at
    -4.40 / -4.39 / -4.35 dBm), while the linear reference's floor stayed near -180 to -196 dBc.
    Cause: Newton's tolerance on RFOUT, reltol x 1.75 V = 17 uV, is of the order of the IM3
    itself (about 40 uV at -63 dBc), and the linear reference converges in one iteration, so
    its floor cannot show it. Fix: reltol 1e-6 (abstol 1e-13, vntol 1e-8) at a 1 ps step:
    +1.59 dBm; at reltol 1e-7 +1.60 dBm, and at reltol 1e-6 with a 0.5 ps step +1.56 dBm (runs
    of the agree deck in scratch copies, 2026-12-21).
    The first trim search (2 ps, reltol 1e-5) was run again with these settings (runs/trim.md).


## Drawn core, package and run time

Runs below are `signoff sim signoff/hualna.toml BENCH --corner CORNER` on 2026-12-21 unless
another command is given.

34. **Bond wires made the stage potentially unstable.** With 1 nH and 0.1 ohm on VDD and on VSS,
    mu fell to -1.5 at 1.19 GHz (stab, tt): the 10 pF Cdec resonates with the two wires near
    1.1 GHz, and the VSS wire is common to the input and output loops. Fix: 14.5 ohm of
    res_generic_po in series with Cdec. A sweep of an ideal resistor gave mu 0.22 / 1.01 /
    1.46 / 1.64 / 1.56 for 3 / 6 / 10 / 15 / 25 ohm at tt; with the kit resistor mu stays
    1.56 to 1.64 at the five corners. The bond-wire case is a second run inside ac and stab
    (`alterparam bond = 1`), with the project row stability_bond. Note that the VSS wire adds
    to Ls: with it, S11 is -5.9 to -10 dB and the gain 17 to 20 dB, so a package's ground
    inductance has to be taken out of Ls.
35. **The drawn array moved the match.** The first extraction (G 22 fF, GA 47 fF, S 29 fF,
    X 68 fF, RFOUT 14 fF of wiring) put S11 at -8.7 dB at ss_cold and -8.9 dB at ss_hot with
    Cgsx 150 fF and Lg 11.5 nH (ac). An estimate of 40 fF on G alone had pointed the same way
    (-8.6 dB). Cgsx and Lg were swept on the extraction: 117 fF and 11.2 nH give -12.3 dB at
    worst (ss_cold) and -12.4 dB at ff_cold, against -11.7 dB on the first landing's
    schematic; gain 15.8 dB at worst.
36. **d_cosim cannot run twice in one deck.** Icarus's VVP object refuses a second analysis
    ("This VVP simulation has already run and can not be reused"): after an operating point,
    the agree deck's transient either ran with the sequencer cut off or hung for good (two of
    six runs). Fix: decks with more than one analysis carry the sequencer as kit cells, and
    agree, whose CLK is held low, carries an idle stand-in of kit transistors
    (benches/seq_idle.spice), which also avoids the undefined flop states that an operating
    point leaves in the kit's cells.
37. **Magic extracts every finger as a device.** The drawn core came out with 252 transistors
    against the schematic's 95, which more than doubled the cost of each transient (a 10 ns
    slice of the two-tone: 19.5 s against 10 s). Fix: the project's own extraction
    (layout/extract.tcl, layout/merge_fingers.tcl) keeps Magic's capacitors and nets and merges
    each instance's fingers back into the schematic's device. At tt nothing moves (gain
    16.868 against 16.866 dB, NF 2.943 against 2.942 dB). At ss and ff the main current moves
    by up to 5% (ss_cold 1.318 against 1.256 mA, gain +0.18 dB; Mmain's gm -2.9 to +2.6%),
    because the kit computes its narrow-width threshold term from an instance's total W,
    ignoring nf. The per-finger netlist is closer to the silicon there, so signoff/lna_core.toml
    signs off Magic's own extraction and hualna's rows use the merged one.
38. **The two-tone's settling, not its step, moved the IIP3.** Aux-on IIP3 at tt on the first
    landing's schematic (d_cosim variants, so READY was cut off): 2 / 3 / 4 ps cap with 25 ns
    of settling +1.70 / +1.70 / +1.69 dBm, 4 ps with 45 ns +1.60 dBm, against +1.59 dBm at
    1 ps and 45 ns (item 33). The truncation control holds the step near 1.8 ps whatever the
    cap. agree now runs at a 4 ps cap with 45 ns of settling; its floor is -126 dBc or lower.
39. **KLU cuts the transients' time.** Same points and iterations, 18% less time on a two-tone
    slice and 29% less on a ramp slice. Every transient deck selects it; noise never does.
40. **The ramp bench was the longest.** On this machine a 10 us slice of its transient took
    248 s at 1 ns clock edges and 5 ns step (the first landing's 100 ps and 2 ns are slower).
    The deck now stops its transient once READY has risen, runs its 32 MHz clock with 1 ns
    edges, caps the step at 5 ns, and sweeps the quasi-static gain in 50 mV steps with 10 mV
    steps only across the step that leaves 1 dB (25 points against 99). The clock starts when
    the ramp reaches 1.2 V: the counter is held clear until POK, whose lowest threshold is
    1.43 V, so earlier edges cannot move READY. At tt the deck took 1065 CPU s with the clock
    from 0 V and 544 s from 1.2 V, and READY moved by 4 ns (82883 against 82887 ns); at ss_cold
    the lag is 11384 ns against the first landing's 11378 ns (ramp, merged extraction).
41. **XPCAS is in triode at ss_hot** (Vds 85 mV against Vdsat 142 mV, 27.1 uA for 29.5), so
    CASG follows VDD there. It is harmless: Mmain keeps 0.33 V of Vds above its Vdsat (0.466
    against 0.139 V), and from 1.62 to 1.70 V CASG rises 36 mV, the main current 2.4% and NF
    moves 0.04 dB (`signoff sim signoff/hualna.toml noise --corner ss_hot --schematic --at
    vdd=1.62,1.70`, the device's operating point printed). Mending it would cost the CASG
    mirror's degeneration and with it its ratio over the corners.
42. **The trim at five corners: R7 does not limit the cancellation, the offset's temperature law
    does.** `make trim` (runs/trim.md, schematic core, 2026-12-22) records codes 1 (tt), 7 (ss)
    and 0 (ff); the worse corner of each process gives -1.05 dBm (ss_cold) and +0.62 dBm
    (ff_hot). The aux-off stage's IM3 is as strong at the cold corners as at tt (-50.5 dBc at
    ss_cold, -50.9 at ff_cold, -50.2 at tt), although the fitted K3 of Mmain is weak there
    (item 4), and ff_cold cancels best of all five corners (6.2 dB at code 7). So Mmain's cold
    compression is not what limits the cancellation, and Mmain's current density stays as it
    is. What limits it is temperature: each process's cold corner is best at code 7 (ss_cold
    still rising there) and its hot corner at code 0. The offset is PTAT, so Maux's current is a
    fixed share of the PTAT replica current and its K3, about I/(nVT)^3, is about twice as
    large at -20 C as at 85 C, while the main stage's IM3 hardly moves. ss_cold's
    cancellation is 3.7 dB at its best code against 5.3 dB at tt. The mend is a less PTAT
    offset (a CTAT share in I_OFF) or a trim with more range; it is a bias_aux redesign and is
    listed on signoff/pending (trim_temperature_tracking), since every corner holds the IIP3
    row with 3.9 dB or more to spare.
43. **The two-tone over mismatch.** `make mismatch` (runs/mismatch.md, 24 samples at tt,
    schematic core, code 1, 2026-12-22): worst -0.60 dBm, best +0.58 dBm, sigma 0.31 dB,
    against +0.42 dBm nominal.
44. **Aux bias error from mismatch.** The auxbias bench holds Mmain off (G and S on VSS), so the
    current into RFOUT is Maux's alone, and compares VB_AUX with the gate voltage at which the
    32 Maux units carry 255.6 uA, their current at tt's nominal VB_AUX with code 1. The row
    aux_bias_mismatch requires the mean plus and minus 3 sigma of 24 samples at tt to lie within
    +-35.9 mV, the change of aux bias that costs 1 dB of IIP3 at tt. That figure comes from
    runs/trim.md: a least-squares quadratic through the eight tt codes has a = -0.0112 dB per
    code squared, peaking near code 1.2, and with 3.8 mV of aux bias a code it falls 1 dB at
    3.8 mV / sqrt(|a|) on either side. Both points lie beyond the codes, so the bound
    extrapolates a flat curve (the cancellation is phase-limited, H2). The 24 samples give a
    mean of -0.24 mV and a sigma of 2.47 mV, so mean +- 3 sigma spans -7.7 to +7.2 mV (`signoff
    sim signoff/hualna.toml auxbias --corner tt --samples 24`, 2026-12-22). Maux's own gate
    voltage at that current spreads by 1.9 mV and VB_AUX by 1.3 mV. The sigma is above the
    plan's 2 mV target but inside the 7.5 mV that the plan allows for half a step plus 2 sigma,
    and the two-tone over mismatch (item 43) moves IIP3 by 1.0 dB at worst.
45. **Crossings.** `make crossings` (runs/crossings.md, 2026-12-22) ran ac, noise, stab,
    startup, supply and auxbias at six crossings (ss with low R and C at -20 and 85 C, ff with
    high R and C at both, ff at 85 C and 1.62 V, ss at -20 C and 1.98 V). Every row of the
    specification holds there: gain 14.72 dB, NF 3.44 dB, S11 -11.68 dB, mu 1.97, mu with bond
    wires 1.52, start-up 220 ns, off current 0.30 uA, power 5.78 mW at worst. With bond wires
    S11 reaches -5.9 to -6.3 dB at the low-capacitance crossings (item 34: the VSS wire adds to
    Ls). The auxbias error printed there (-36.9 to +29.9 mV) is corner tracking measured
    against tt's current, not mismatch, and shows the same temperature and resistor trend as
    item 42.
46. **The ramp's margin at ff_hot is now 50 mV.** On the extracted core the gain comes within
    1 dB of final at 1.39 V at ff_hot (1.37 V on the first landing's schematic), so POK, which
    rises at 1.44 V there, leads it by 50 mV and READY by 2717 ns (ramp, `make check`,
    2026-12-22, commit e7fd981); item 27's 70 mV is the schematic's figure. With the routed
    sequencer netlist (item 55) READY comes 1.1 us later on the ramp at ff_hot, so the lag is
    3811 ns (`make check` in a clean clone, 2026-12-22, commits 7431c91 and b8f56ed, runs/signoff.md).

## The Verilog-A model

47. **How the model is built.** model/hualna.va is one memoryless polynomial drain current per
    device in its gate voltage v and drain voltage u about the operating point, every term
    v^m u^n with m + n <= 3 (I0, K1, K2, K3, gds, K11, K02, K21, K12, K03), plus a linear
    gmb (vbs - vbs0). Mmain, Maux and Mcas each get their own. The drain terms are needed
    because X swings about as much as the gates and nearly in anti-phase (1.48 V per volt of
    source EMF at X and at G in the transistors' two-tone at tt), so along the two-tone's path
    Maux's effective K3 is 152 mA/V^3 against its K3 of 191, and Mmain's -54 against -39.
    Maux's polynomial sits between X and the tap SA of Ls, so its v is V(GA) - V(SA). Mcas's
    v is V(CASG) - V(X) and its u is V(RFOUT) - V(X).

    The model network (model/network.spice) is the macro's own: Cin, Rin, Lg, Cgsx, Rbm,
    Caux, Rba, the two source coils (XLS from S to SA, XLSA from SA to VSS), Ld, the load
    resistor and Ccasg, at the values the kit gives them at the corner and sample, the coils
    from cells/hualna.spice, every capacitor of the extracted core, and each device's
    intrinsic and overlap capacitances and junctions from the operating point. One unit of
    each device is read at the operating point and multiplied by the unit count in the core's
    netlist. The bias cells are their settled outputs. CASG sits behind the cascode bias's
    output resistance (read at 10 kHz in the fit run, 18 kohm at tt) and Ccasg, because it
    follows X by 6% through Mcas's Cgs (0.090 V per volt of EMF in the model against 0.088 in
    the transistors). Mrep and Mmir are DC elements: their currents enter SA as DC sources,
    and their capacitances, with those of the dummies, load SA from the held VREP and
    VB_MAIN. The res_high_po resistors' own parasitic capacitance to the substrate (a few fF
    each) is left out. The model's operating point starts from nodesets at the transistors'
    own, because a cubic far outside its fit has other roots (X near VDD).

    The fit run (model/fit.spice) runs in one ngspice deck with the whole macro, so every
    device keeps its mismatch draw. It reads the operating point, Maux's charges with GA
    clamped to VSS, the CASG resistance, and an AC run that gives each gate's and drain's
    swing per volt of source EMF. Clamps on G, GA, X and RFOUT (1 mohm to sources at the
    operating point; RFOUT's rides on X's, so its source sets Mcas's Vds) then carry three
    grids of DC points: G against X for Mmain, GA against X for Maux, and X against
    V(RFOUT) - V(X) for Mcas. Each grid spans the peak swing of two -30 dBm tones at that
    device's gate and at its drain, 9 by 9 points, and the P1dB grid four times that, 7 by 7.
    At tt the windows are 57 and 58 mV for Mmain, 54 and 58 mV for Maux and 56 and 59 mV for
    Mcas (gate and drain). Mmain's current is read from XLS's loss resistor against SA,
    Maux's from XLSA's less Mmain's and the DC devices', and Mcas's is both drains' plus the
    clamp's on X. The bulk's linear share (gmb at the operating point) leaves each current
    before the least-squares fit, because the model adds it. A gmin of 1e-15 S in the sweeps
    cuts the Newton iterations at tt by about a third and moves no coefficient. In the aux-off
    run Maux carries no current and takes its charges with its gate at VSS, as in the
    transistors' run with VB_AUX pulled to VSS; the K2-zero run zeroes every device's
    second-order terms (K2, K11, K02). The agree bench runs the same fit deck after its
    two-tones, and its post script runs the model; the model's runs (about 5 s) are not in
    agree's cpu_s, which ngspice prints.

    Figures of `signoff sim signoff/hualna.toml agree --corner tt` and of the model bench
    (`signoff sim signoff/hualna.toml model --corner CORNER --samples 0`), 2026-12-22, working
    tree on commit db91b6c, trim codes tt 0, ss 2, ff 0; the transistors' are those of
    runs/trim.md at the same codes:

    | corner | model IIP3 (dBm) | model aux off (dBm) | model improvement (dB) | transistors IIP3 (dBm) | transistors aux off (dBm) | transistors improvement (dB) | model cpu_s |
    |---|---|---|---|---|---|---|---|
    | tt | +6.25 | -4.95 | 11.20 | +5.50 | -4.74 | 10.24 | 27 |
    | ss_cold | -0.92 | -4.76 | 3.84 | +0.61 | -4.63 | 5.24 | 60 |
    | ss_hot | +4.43 | -4.93 | 9.36 | +2.07 | -4.82 | 6.89 | 23 |
    | ff_cold | +3.76 | -4.94 | 8.70 | +6.03 | -4.69 | 10.72 | 65 |
    | ff_hot | +4.64 | -4.13 | 8.77 | +2.40 | -3.94 | 6.34 | 20 |

    agree gives delta_db +0.75 dB at tt. The aux-off IIP3 agrees within 0.3 dB at every
    corner, and the model's gate, X and RFOUT fundamentals at tt lie within 1.3% of the
    transistors' (CASG's within 3%). The cancellation does not agree as well, because near
    full cancellation the residual moves fast with the ratio of the aux's IM3 to the main
    stage's (aux-on less aux-off IM3 at RFOUT against aux-off): 1.07 at 2 to 3 degrees in the
    model, 0.91 to 0.92 at 2 to 4 degrees in the transistors (scratch two-tones at tt). Over
    the corners the model reads high when hot and low when cold. Scratch runs at tt split the
    ratio error:
    - The polynomials against the transistors' own conduction current: a transistor two-tone
      that saved one unit's BSIM4 drain current gives, along the transistors' path, a
      polynomial IM3 of 1.025 at +4.7 degrees of Maux's and 0.977 at -4.3 degrees of
      Mmain's. Windows 0.8 and 1.2 times as wide, 13 or 17 points a side and a grid sheared
      along the path all leave those angles within 0.2 degrees. Driving v with
      vgs + eta vbs, eta = gmb / gm, brings both to within 0.6% and 0.2 degrees, so the
      residue is the bulk's own nonlinearity: S and SA swing 0.29 and 0.20 V per volt of EMF
      in quadrature with the gates.
    - With that bulk drive in the model, its static currents match the transistors' and its
      ratio falls to 1.015, but its IIP3 rises to +8.65 dBm at tt (delta +3.15 dB; ss_cold
      +0.39, ss_hot +4.58, ff_cold +2.73, ff_hot +3.30 dBm). The remaining 10% is then left
      to the devices' nonlinear charges, which no memoryless polynomial carries: the transistor
      macro with only Maux replaced by its polynomial and linear capacitances gives a ratio of
      1.01 against 0.91 and +10.05 dBm, and the bulk term covers only a quarter of that.

    The model therefore keeps the linear bulk term. Note that its agreement at tt is partly a
    coincidence: its ratio lies about as far above 1 as the transistors' lies below it, so the
    residuals come out of similar size.
48. **A DC sweep of the whole macro takes over 60 Newton iterations a point** (scratch decks at
    tt, 2026-12-22: a 21-point sweep of an idle source in the whole macro took 1622 iterations;
    a lone transistor takes 4 a point). Each point
    fails itl2 and falls back to stepping. The fit's sweeps therefore use 33 points each
    (two-tone and wide window for each device), 22 s of CPU at tt. A slow transient ramp was
    tried instead: with reltol 1e-7 its step control took 4473 points, with trtol = 1000 it
    took 1269 in 8 s, but K3_main moved by 3 to 5% with the step (-36.6 to -38.7 mA/V^3 against
    -40.3 from DC points), so the DC points stayed.
49. **Agreement.** At tt on the extracted core the model gives -0.50 dBm against the transistors'
    +0.07 dBm, delta_db -0.57 dB (`make check` in a clean clone, 2026-12-22, commit b8f56ed; runs/signoff.md). The model's gain
    is 17.35 dB against the transistors' 17.08 dB small-signal gain in the same run. With Maux
    off the model gives -3.27 dBm against the transistors' -4.72 dBm, so its improvement is
    2.8 dB against 4.8 dB. With K2 set to zero in both devices the model's IIP3 at tt falls to
    -2.09 dBm: second-order products remixing through Ls and the gate network are worth 1.6 dB
    here, which is why the polynomial sits inside the network
    (review R8).
50. **The model over the corners and mismatch** (`make check` in a clean clone, 2026-12-22, commit b8f56ed; runs/signoff.md): IIP3 -0.50
    (tt), -1.05 (ss_cold), +1.69 (ss_hot), -2.09 (ff_cold) and +0.29 dBm (ff_hot) with the
    recorded codes; improvement 0.9 to 4.6 dB, above zero at every corner (review R7). Over the
    24 fixed-seed samples at tt the worst is -2.05 dBm (sample 17), the sigma 0.62 dB. The transistor record (runs/mismatch.md, schematic core, the same seeds) has
    its worst at the same sample 17 (-0.60 dBm) and a sigma of 0.31 dB; sample by sample the
    two correlate at 0.51. They agree on which dies are worst, and the model spreads about twice
    as wide: its IM3 follows K3_main, whose fit moves from -69 to -11 mA/V^3 over the samples
    because Mmain sits near its gm3 zero, while the transistors' IM3 also holds terms that
    mismatch leaves alone (K2 remixing, the gate capacitance's own nonlinearity). Both stay over
    2.9 dB above the -5 dBm row.
51. **P1dB is not measured.** The model's gain at 2.44 GHz does not compress within its wide
    fit: at the fit's edge (about -12 dBm a tone) it has risen by 0.3 to 0.9 dB over the
    corners (`make check` in a clean clone, 2026-12-22, commit b8f56ed; runs/signoff.md); a scratch run of the bench at tt that
    swept further found 1 dB of expansion near -9.8 dBm. Past the fit a cubic is not valid (a sweep there ran away with a time
    step too small), so the sweep stops at the edge. The bench then prints no p1db_dbm, only the
    edge (p1db_fit_dbm) and the gain's change there (gain_change_db). A first cut printed the
    edge as p1db_dbm with a bound flag, which made the stretch row read as met on a figure no
    compression produced. The row stood on signoff/pending until the order-7 fit of item 92.
52. **The planted model fault.** tests/faults/aux_bias_net.patch returns Rba to VB_MAIN, as a
    copied Rbm line would. Maux then runs in strong inversion, its K3 is compressive, and the
    model's IIP3 at tt falls to -8.91 dBm (the faults check of `make check` in a clean clone, 2026-12-22, commit b8f56ed; runs/signoff.md), so the iip3 row fails. The
    planned fault (the offset string reversed so that VB_AUX = VREP + offset) cannot be made by
    a wiring slip here: the string carries a current sink's current, so swapping its ends, or
    the VREP and VB_AUX pins of bias_aux, still leaves VB_AUX below VREP; a TRIM-bit reversal
    moves IIP3 by under 0.5 dB (runs/trim.md).

## The wake sequencer's sign-off

53. **seq_sim** (logic/seq_sim.tcl) synthesises the RTL into its run folder, then runs a
    self-checking testbench against a cycle model (logic/tb/wake_seq_ref.sv) on the RTL and on
    the gates with the kit's functional models: 4000 fixed-seed random changes of EN and POK
    plus directed cases at every phase of CLK, drops at counts 20 to 23, 40 to 45 and 50, after
    READY, and pulses of 0.5 ns to a period. READY is compared 0.5 ns after every change and in
    the same time step as every EN or POK change, after the gates settle. The second check is
    what catches READY without its `& run` term on the RTL (672 failures), which the older unit
    test missed. The reset test starts the flops unknown with EN at 0, at X, and X with CLK low
    and at an edge. The shortest pulse (0.5 ns) is above the flops' minimum RESET_B width at tt
    and ss, -40 C, 1.60 V (0.18 and 0.42 ns); at 1.40 V it is 0.77 ns, and nothing filters
    shorter glitches.
54. **The RTL clears from a time-zero low.** Its flops used to clear on the falling edge of
    run, a continuous assignment: with EN low from time zero, run settled before the flop
    processes waited, they never cleared, and the wake that followed gave X on READY (93
    unknowns in seq_sim's case en_low_wake, then a listed miss). The mend: the flops clear on
    clear_n, set by `always_comb clear_n = run`. always_comb runs once at time zero after every
    always procedure has started (IEEE 1800-2017, 9.2.2.2; in Icarus its time-zero trigger is
    the first event of time zero's inactive region), so clear_n moves from X to run's level
    while the flops wait, and a low run clears them, as the kit's flops clear on the level. This
    follows from the standard, not from Icarus's order of time-zero events, and it also covers
    the cases that set EN to 0 in a procedure at time zero (en_zero), which before passed only
    because Icarus ordered them favourably. READY and the clock gate still read run directly,
    so READY is 0 at time zero before the always_comb runs. Synthesis makes clear_n the same net
    as run: logic/synth.tcl gives the same 29 cells (9 dfrtp_1 clearing on that net, dlclkp_1,
    364.10 um2) before and after, and the stock flow's synthesis the same 46 cells. en_low_wake
    is unchanged and now counts in the judged figures like every case: 0 failures and 0
    unknowns on the RTL and on the gates, failures = 0 and unknowns = 0 over all 16 cases
    (`tclsh logic/seq_sim.tcl` and `signoff sim signoff/hualna.toml seq_sim`, 2026-12-22, on
    122d890 with this mend). The old RTL under the new logic/seq_sim.tcl gives failures = 93 and
    unknowns = 93.
55. **seq_flow** runs the stock flow (sky130hd, logic/flow/) with CORNERS = slow fast:
    ss_n40C_1v60 left less setup slack than ss_100C_1v60 (18.38 against 18.57 ns), and
    ff_n40C_1v95 less hold slack than ff_100C_1v95 (0.154 against 0.169 ns). The kit has no
    fast library above 1.95 V, 30 mV short of 1.98 V. EN and POK are asynchronous: they get a
    31.25 ns max delay and no hold check, so run reaches the synchroniser, the flop clears and
    the clock gate within the cycle the count assumes. After detailed routing: 0 violations,
    setup slack 18.42 ns (slow, ready_q to READY), hold slack 0.154 ns (fast, sync1 to sync2).
    The flow's routed netlist (52 cells; 277 fill and tap cells without devices dropped) is
    what the transistor-level benches simulate: against the synthesised cells at tt READY
    comes 0.2 ns later, the EN-low leakage is 0.71 nA against 0.43 nA, and the counting current
    10.6 uA against 5.9 uA, from three clock buffers and delay buffers on en, pok and ready.
56. **Sequencer timing, as the RTL's comments used to state it.** READY rises on the 42nd rising
    CLK edge after run (EN and POK) rises: edge 1 sets the synchroniser's first flop, edge 2 its
    second, edges 3 to 42 count 1 to 40. Edge 1 is the first edge that finds the clock gate's
    latch open, so READY comes 1281 to 1313 ns after EN at 32 MHz, plus clock-to-Q. After READY
    the gated clock stops and the counter holds at 40. If run moves at a rising edge, the
    latch may resolve late, which only shortens the first gated pulse; the synchroniser absorbs
    it. Synthesis defines WAKE_SEQ_KIT_ICG and instantiates the kit's dlclkp_1; simulation uses
    a latch and an AND. In the d_cosim checks the bridges have 10 ps input delay, d_cosim 0.6 ns
    of logic delay and 100 ps output edges.

## Circuit details moved out of the netlists

57. **bias_beta's core and outputs.** M1 (a 1x diode) and M2 (8x, with R in its source) run in
    weak inversion and close through a 1:1 PMOS mirror, so the core current is PTAT, 10 uA at
    tt, and gm(M1) = ln(8)/R (constant-gm, M1 at about 20 /V of gm/Id). R is 7.66 kohm, 20
    units of 2.85 x 2.11 um res_high_po; bias_aux's offset uses the same unit, which is why it
    tracks. The output copies use L = 0.35 um, 2 um fingers and a source resistor of
    15 kohm/ratio (0.15 V at tt); all but CASG's have a wide-swing cascode with gate VCP
    (VCP = VDD - I RCP - Vsg(PCP), RCP dropping 0.32 V, the mirrors' Vsd about 0.25 V at tt;
    PCP at L = 0.18 um keeps VCP >= 0.15 V at ss, -20 C, 90% of 1.62 V). P1C holds P1's Vsd near
    0.25 V over VDD. IMAIN feeds the 0.84 V mirror diode through 3.125 kohm and stays within
    2.5% from 90 to 100% of VDD; IREP (300 ohm) has 0.87 V of headroom at ss, -20 C, 1.62 V
    against about 0.5 V needed. CASG's copy (5 kohm, not cascoded: CASG sits 0.25 to 0.7 V below
    VDD) feeds MC1, 30 uA in 1.26 um with its source where the cascode's is, so CASG follows the
    cascode's threshold; V(cm) = 30 uA x RC is PTAT, and the stack's 15 to 19 kohm gives 29 to
    40 ns on 2 pF. The two notes of item 16 and the netlist on RS1's mismatch differed (1.3%
    in the netlist's comment against 2.3 to 2.6% of IMAIN sigma in item 16); item 16 is the
    measured figure.
58. **bias_beta's start-up and POK.** SPU is on only with EN high; SSN, a copy of M1, beats it by
    2x at every corner once the core carries 15 to 45% of nominal and then holds SU within
    25 mV of VSS. SIN injects into VGN while SU is high and turns off once SU falls below
    VGN + Vth; SVP sinks 6 to 18 uA from VGP, whose 2 pF would take about 200 ns to fall on M2's
    current alone. SCL holds SU low with EN low, and SIC pulls VCP to VSS while SU is high. POK
    needs EN high, the start-up released, the core current above 0.82 to 0.86 of nominal (M3
    against PK, 13 kohm source resistor, about 11% margin against 2% of mismatch), and the
    supply detector. The detector's sense branch carries (VDD - Vsg)/RD, and Y rises when
    VDD > Vsg + I(SR) RD: I(SR) RD is 0.25 to 0.37 V and PTAT, which offsets Vsg's fall of 1.03
    to 1.17 V with temperature (a stack of thresholds would have moved 0.2 V over the corners,
    and a one-device replica would have fired with no margin on the soft edge of the gain).
    SDP and SCP are 8/4 um (a 2/0.35 pair gave 18% current sigma); RD is 8 x 58 um of 0.35 um
    res_high_po. Y snaps through POKB, with no chatter on a 1 ms ramp with 10 mV of ripple.
    POK feeds back only into the detector's reference, never into the bias.
59. **bias_aux.** IOFF (10 uA) is mirrored 1:1 (MD, 2.5 uA/um, about 0.76 V at tt) into a sink
    that draws from a 14-unit string at tap tK through a three-level tree of 2/0.15 switches
    (TRIM2 the MSB). No current flows below the tap, so each code is exactly one unit and the
    trim is monotonic at every corner; t7 is VB_AUX itself. The offset, I R (7 + code) / 20 of
    the core, is PTAT: 26.6 mV at code 0 to 53.2 mV at code 7 at tt. The switches settle like a
    cascode, so SK stays at or above 0.45 V at ss, -20 C, 90% of 1.62 V and the sink stays
    saturated. VB_AUX's source resistance is about 5.4 kohm. With EN low the sink is off, which
    also guards against IOFF's leakage at ff 85 C, and VB_AUX = VREP.

## The modified derivative superposition (plan, then its record)

Exploration runs below (2026-12-22) use the extracted core's wiring capacitors with each
device's units merged into one multiplied instance, the real bias_beta, an ideal VB_AUX and the
agree bench's two-tone settings (4 ps, 45 ns settling, one 100 ns beat). The aux's IM3 is the
complex difference of the aux-on and aux-off IM3 at RFOUT, referred to the phase of the tones
cubed; "ratio" is its size against the aux-off IM3 and "angle" its angle from anti-phase.

60. **Why the cancellation stopped near 5 dB.** At tt with the landed circuit (Maux 32 units on
    VSS, Caux 1 pF) the ratio peaks at 0.83 at VB_AUX 0.70 V and the angle is 16 to 21 degrees
    (lower sideband) and 13 to 17 (upper): 5.1 dB of improvement at best. Three causes:
    - Phase. Mmain's Vgs lags V(G) by 9.6 degrees through Ls, V(GA) leads it by 1 degree, so
      Maux's IM3 leads the main stage's by about 19 degrees.
    - Size. Caux's divider passes 0.84 of V(G) to GA, 0.59 once cubed, and Maux sits on the top
      of its K3 (a lone unit's fitted K3 peaks at VGS 0.72 V at tt, 5.1 mA/V^3, and moves
      0.5%/mV at 0.69 V), so no bias reaches a ratio of 1 and the trim has no authority.
    - Second order. The sidebands' angles differ by 4 to 5 degrees, the mark of products at
      f2 - f1 remixing.
61. **Candidates weighed** (exploration, tt; improvement at the best of a VB_AUX sweep):
    - A lag in the aux's gate drive (a resistor between Caux and GA): 80 to 160 ohm brings the
      angle to 0 to 5 degrees, but the resistor and GA's capacitance load G. At 100 ohm with a
      4 pF Caux, the gain falls from 17.1 to 14.3 dB and NF rises from 2.87 to 3.90 dB (.ac and
      .noise at tt). Rejected.
    - A lead in the aux's gate drive needs about 240 ohm from GA to AC ground next to a 4 pF
      Caux: the same loading, three times over. Rejected by hand.
    - A lag in the aux's drain (150 to 300 ohm from Maux's drain to X): the sidebands split
      (upper -13 to -43 degrees) and the improvement falls to 3.6 dB. Rejected.
    - The aux's source on a tap of Ls (the modified method of Aparin and Larson, "Modified
      derivative superposition method for linearizing FET low-noise amplifiers", IEEE
      Transactions on Microwave Theory and Techniques, 2005), with Caux 4 pF so that GA sees
      0.955 of V(G): the tap at 0.6 of Ls from VSS gives angles of 1 to 4 degrees (lower) and
      0 to 1 (upper), ratio 0.92, 10.4 dB at 0.70 V. Taps at 0.5 and 0.7 give 10.3 and 9.8 dB.
      The tap costs no noise: Maux's source current is tiny, and the coil is lossless but for
      its Q.
    - Caux 4 pF alone (source on VSS) reaches ratio 1.0 to 1.25 but keeps 13 to 17 degrees: 6.0
      dB.
62. **The aux's size against temperature.** With the tap, 32 Maux units reach a ratio of 0.92 at
    27 C but only 0.78 at 85 C (tt) and 0.77 (ss), because the top of K3 falls about as T^-2.5:
    7.2 dB at best when hot. 40 units give 13.3 dB at tt (27 C, 0.70 V), 8.9 at 85 C and 8.6 at
    ss 85 C. At -20 C the aux then over-cancels (ratio up to 1.6 at ff), and the best bias lies
    on K3's rising flank (tt 0.665 V, ff 0.62 V) or past its top (tt 0.76 V, ff 0.745 V).
63. **The plan.**
    - lna_core: Maux 40 units and Mrep 24, so that the replica runs at 5.2 uA/um and VREP rises
      17 mV (the best biases above lie 0 to 100 mV below VREP, where the old replica needed up
      to 20 mV above it). Maux, Mrep, Mmir and the array's dummies source on a new port SA: the
      array's second source track carries SA, and the replica then shares Maux's source node.
    - hualna: Ls in two coils, 0.24 nH from S to SA and 0.36 nH from SA to VSS (tap at 0.6).
    - lna_network: Caux 4 pF; the match retuned for the larger aux (Cgsx 78 fF, Lg 10.8 nH: S11
      -16.9 dB worst over the band, gain 16.5 to 16.9 dB, NF 2.79 dB at tt in exploration).
    - bias_aux: the offset from VREP becomes 5 fixed units plus 3 units a code, 19 to 99 mV at
      tt in 11.4 mV steps, so the eight codes span the processes' best biases (tt about 27 mV
      below VREP, ss 36 to 46, ff 38 hot and 96 cold).
    - Temperature. The generator's VB_AUX falls 0.46 mV/K (VREP -0.35 at PTAT current, the PTAT
      offset -0.1). At ss the best bias falls about as fast (cold and hot want offsets of 16 to
      46 and 46 mV), but at ff the cold corner wants 58 mV more offset than the hot one, because
      the aux's excess of K3 at -20 C moves its rising-flank crossing down. A VB_AUX flat over
      temperature (Maux at a fixed gate voltage near the point where its K3 does not move with
      temperature, 0.68 to 0.70 V at tt) would put the ff optima within about 2.5 codes; it
      needs a reference that the bias cells do not have yet, and is not part of this change.
      Each process gets the code that maximises the worse of its two corners, as before.
64. **What was built, and the trim's three settings.** The plan was built as item 63 says, with
    the replica current and the string's fixed part changed by the trim searches below (`make
    trim`, extracted core, 2026-12-22, each in a copy of the working tree of that day):
    - First setting: I_REP 400 uA (the plan's 500 uA gave 5.04 mW at tt, supply), 5 fixed units
      and 3 a code. Codes 0 (tt), 3 (ss), 0 (ff); tt +5.54 dBm and 10.3 dB; ss_cold +0.63 dBm
      and 5.2 dB; ss_hot best at code 0 with 7.9 dB; ff_hot best at code 0 with 6.3 dB. tt,
      ss_hot and ff_hot wanted less offset than code 0 gives.
    - Second setting, kept: I_REP 250 uA (2.6 uA/um in the replica, near Maux's density, and
      0.27 mW less) and no fixed units, so code 0 is VREP itself. VREP fell by about 19 mV
      with the current, so code 0 landed where the first setting's code 0 was: codes 0 (tt), 2
      (ss), 0 (ff), runs/trim.md. The hot corners still peak at code 0 (item 65).
    - Third attempt, at the cause of ss_cold's shortfall (exploration at ss, -20 C, 1.62 V):
      the aux's IM3 is 19 degrees off anti-phase with the kit's high-resistance corner and 5
      degrees with its low one (cap corner swapped: 19.2 against 4.9 degrees at 0.72 V). The
      beta multiplier sets Mmain's gm as 1/R, so at ss_cold Mmain carries 1.33 mA against 1.80
      at tt, its degeneration phase shrinks, and the tap, set for tt, over-corrects. Rba or Rbm
      at 5 kohm and Cvba and Cvbm at 10 pF left the angle within 1.5 degrees of where it was, so
      the gates' baseband impedance is not the cause. A main bias that does not follow the
      resistor corner would mend it; it is a bias_beta redesign and is not part of this change.
65. **The result on transistors** (runs/trim.md, extracted core, 2026-12-22). At the recorded
    codes:

    | corner | code | IIP3 (dBm) | aux off (dBm) | improvement (dB) | IIP3 over the 8 codes (dB) |
    |---|---|---|---|---|---|
    | tt | 0 | +5.50 | -4.74 | 10.24 | 6.69 |
    | ss_cold | 2 | +0.61 | -4.63 | 5.23 | 1.58 |
    | ss_hot | 2 | +2.07 | -4.82 | 6.90 | 4.94 |
    | ff_cold | 0 | +6.03 | -4.69 | 10.73 | 6.73 |
    | ff_hot | 0 | +2.40 | -3.94 | 6.34 | 3.53 |

    The trim now moves IIP3 by 3.5 to 6.7 dB over its range except at ss_cold (1.6 dB, flat
    for codes 0 to 4 because the cancellation there is phase-limited), and each process's cold
    and hot optimum lie within 2 codes (ss: 2 and 0; ff: 1 and 0), where they lay 7 codes apart
    before. The hot corners are best at code 0, the top of the range: with a PTAT replica
    current Maux's K3 falls about as T^-2.5 at a fixed share of it, and the hot corners would
    gain 1 to 2 dB from a bias that rises with temperature. ss_cold's improvement, 5.2 dB,
    stays under the 6 dB target (item 64, third attempt). At tt the aux's IM3 is 0.91 of the
    main stage's and 3.5 and 0.4 degrees off anti-phase (`python3 model/im3_phase.py` on the
    tt runs of the trim search).
66. **No loss elsewhere** (`signoff sim signoff/hualna.toml ac noise stab supply startup`, five
    corners, recorded codes, 2026-12-22): gain 15.40 dB at worst (ss_cold), NF 3.58 dB at worst
    (ss_hot), S11 -14.5 dB at worst (ss_cold), mu 1.94 and with bond wires 1.59 at worst, power
    4.58 mW at tt (4.75 mW before), off current 0.31 uA at worst, start-up 177 ns at worst. The
    slowest new time constant is Caux's charge through Rbm and Rba (4 pF on about 50 kohm,
    about 200 ns, over the plan's 50 ns rule); the wake-up settles in 172 ns at tt and 238 ns
    at ss_cold (`signoff sim signoff/hualna.toml wake --corner ss_cold,tt`, 2026-12-22).
67. **The two-tone over mismatch** (`make mismatch`, runs/mismatch.md, 24 samples at tt,
    extracted core, code 0, 2026-12-22): worst +1.94 dBm, best +6.71 dBm, mean +5.04 dBm,
    sigma 1.26 dB, against +5.50 dBm nominal. Deep cancellation spreads the figure four times
    as widely as before (0.31 dB), because the residual is a small difference. The aux-bias
    error over the same seeds has a sigma of 3.67 mV and a mean +- 3 sigma of -11.2 to
    +10.8 mV (`signoff sim signoff/hualna.toml auxbias --corner tt --samples 24`); the row's
    bound is now 13.8 mV, the aux bias that costs 1 dB of tt IIP3 at the slope of codes 0 to
    2 (0.83 dB a code of 11.4 mV), where the old trim's flat curve had given 35.9 mV.
68. **The model on the modified circuit.** Items 48 to 51 describe the model of the first
    circuit and its figures; item 47 gives its form now. Ported as it was (one variable per
    device), the model missed the transistors by -5.9 dB at tt, because node X swings about as
    much as the gates, nearly in anti-phase, and the devices' drain currents depend on it. With
    the drain-voltage terms it gives +6.25 dBm at tt against the transistors' +5.50 dBm
    (delta_db +0.75 dB), and over the corners -0.92 (ss_cold), +4.43 (ss_hot), +3.76
    (ff_cold) and +4.64 dBm (ff_hot), improvement 3.8 to 11.2 dB (`signoff sim
    signoff/hualna.toml model --corner CORNER --samples 0`, 2026-12-22). Over the 24 samples
    at tt its worst is +0.18 dBm (sample 17, the transistors' worst die too; `signoff sim
    signoff/hualna.toml model --corner tt --samples 24`). The aux_bias_net fault now drives
    the model's power sweep past what the polynomial follows; the bench then reports
    power_sweep_failed and keeps its two-tone figures, so the fault is caught by the iip3 row
    (-10.7 dBm at tt).

## Cancellation at every corner (plan, then its record)

Exploration runs below (2026-12-23) use the extracted core of commit 8925f61 with units added
or removed in its netlist, the real bias_beta and bias_aux except where named, an ideal VB_AUX
(a source from VREP or from VSS in place of bias_aux's output), an ideal current added to the
main mirror diode where a main current is named, and the agree bench's two-tone settings. Angle
and ratio are as in items 60 to 62; lo and hi are the two IM3 sidebands.

69. **The main current sets the angle.** With the landed circuit the aux's IM3 angle follows
    Mmain's current, whatever the corner: ss_cold at 1.37 mA gives 15 and 12 degrees (lo and
    hi), ss_cold raised to 1.73 mA gives 5 and 2, tt at 1.80 mA gives 4 and 0.5, ss_hot at
    2.0 mA gives 2 and 0, and ff_hot at 2.47 mA gives -1 and -5. The beta multiplier makes the
    main current PTAT over R, 1.33 to 2.47 mA over the corners, so the tap, set for 1.8 mA, is
    right only near tt. Removing only the temperature law (a zero-TC current over R, 1.58 mA at
    ss and 2.09 mA at ff) leaves ss_hot at 8 to 10 degrees, while 1.80 mA at every corner
    brings every angle within -4 to +5 degrees. The ratio then reads 0.89 to 0.91 at tt, ss and
    ff_cold, with Maux on the top of its K3, and 1.03 at ff_hot, so 9.3 to 12.3 dB of
    improvement.
70. **More aux, and a larger Caux.** With 1.80 mA at every corner and the match retuned for the
    added gate load (Lg 9.8 nH, Cgsx about 55 fF: S11 -14.2 dB and gain 15.9 dB at worst, .ac at
    the five corners), the best improvement over a 10 mV sweep of VB_AUX was:

    | Maux | Caux | tt | ss_cold | ss_hot | ff_cold | ff_hot |
    |---|---|---|---|---|---|---|
    | 40 units | 4 pF (Lg 10.8 nH) | 10.4 | 9.8 | 9.6 | 9.3 | 12.3 |
    | 56 units | 4 pF | 12.2 | 12.1 | 11.0 | 10.1 | 11.8 |
    | 56 units | 8 pF | 15.0 | | 12.1 | 12.9 | |

    The ratio grows more slowly than Maux's width (0.91, 0.98 and 1.02 at tt for 40, 48 and 56
    units with the old match), because GA's own capacitance grows with it and the Caux divider
    falls; 8 pF restores 0.96 of V(G) at GA and lifts the peak ratio to 1.05 to 1.07, so the
    best bias lies where the ratio crosses 1, on either flank of K3's peak. The best IIP3 at tt
    is then +10.5 dBm. The array holds 88 units beside its dummies, so 56 Maux units leave 8 for
    Mrep.
71. **The trim's centre.** With 8 replica units at 250 uA (7.8 uA/um) VREP is 0.759 V at tt and
    0.730 to 0.798 V at the other corners, and the best VB_AUX lies 40 to 90 mV below it:
    about 50 to 60 mV at tt, 38 (ss_cold), 53 to 73 (ss_hot), 65 to 90 (ff_cold, a broad optimum)
    and 70 to 110 mV (ff_hot, broad). Referred to 27 C by the string's PTAT law, tt's best
    offset is about 54 mV, which 4 fixed units and 3 units a code (15.2 mV at code 0, 11.4 mV
    a code) put between codes 3 and 4.
72. **The plan.**
    - bias_beta: IMAIN becomes the sum of the PTAT core's copy and a threshold-referenced
      (Vgs over R) current, sized so that Mmain carries 1.80 mA at tt and stays within 10%
      (aim 5%) at the other corners; IREP, IOFF, CASG and POK stay on the PTAT core.
    - lna_core: Maux 56 units, Mrep 8, in the same 4 by 25 array (seven Maux and one Mrep a
      half row, Mrep at two depths), redrawn and extracted.
    - lna_network: Caux 8 pF, Cgsx 5 by 5 um. hualna: Lg 9.8 nH.
    - bias_aux: 4 fixed units ahead of the 3-unit codes.
    - Rerun the trim search and pick the codes; derive the aux-bias row's bound from its slope.
73. **A main current off the resistor corner.** IMAIN is now 20 uA of the PTAT core's current
    (PMAIN, 2 x P2) plus a threshold-referenced current: NA, half of M1, sinks 5 uA of PTAT
    current through MA, an lvt pfet, whose Vsg appears across R2 (46 kohm) through the lvt
    follower MB, and R2's current (7.2 uA at tt) is mirrored by NB and NC and by PD and PX into
    IMAIN through its own cascode PXC. MA's Vsg at 5 uA is 0.33 V at tt, 0.49 V at ss -20 C
    and 0.20 V at ff 85 C, a wider shift in proportion than the resistor's 13.8%; the standard
    pfet and nfet move only 2 to 5%, so no mix of them with the PTAT current cancels the
    resistor corner. The sense runs from the core's own current, so it has no zero-current
    state and needs no start-up of its own. Mmain then carries 1.80 mA at tt and 1.78 to
    1.89 mA at the other corners, against 1.33 to 2.54 mA before (`signoff sim
    signoff/hualna.toml supply` and a scratch op deck outside the repository at the five
    corners, 2026-12-23, on the core of 8925f61).
    The new branches draw 19.7 uA at tt. On the way:
    - a standard pfet PD above NC left NC 0.13 V at ss -20 C and 1.46 V, and IMAIN fell 5%;
      PD and PX are lvt at L = 1 um, which leak picoamps with Vsg at 0;
    - PX on PMAINC's source node went into triode at ss_cold, where the threshold part is
      largest; it has its own cascode PXC;
    - a standard cascode over NC let NC's current follow VDD by 8%; lvt nfet cascodes NBC and
      NCC hold IMAIN within 1.6% from 1.46 to 1.62 V at ss_cold;
    - the lvt devices conduct at Vsg = 0 at ff 85 C, so TS cuts the sense from VDD with EN low
      (off current at ff_hot 0.330 uA against 0.314 uA before);
    - a first balance left ss_hot at 1.80 mA, where its NF rose 0.057 dB; tt was set to
      1.813 mA to hold NF, and ss_cold sits 5.2% high.
    Mismatch at tt (24 samples): IMAIN's own sigma falls from 2.1 to 1.6%; Mmain's current
    spreads 11% either way, from the Mmir to Mmain mismatch in the core.
74. **Power and settling, from the review.** The plan's first build drew 5.06 mW at tt with
    Mmain at 1.74 mA (supply): Maux carries about 0.7 mA, and the 8-unit replica's 250 uA came
    out at 273 uA. IREP is now 100 uA (116 uA as built), near Maux's density, and one string
    unit in the replica's current path lifts the string's top 41 mV above VREP, so the codes
    still straddle tt's best bias; the four fixed units of the plan went. The string of item 59
    now hangs from that lifted node (IREP), and code 0 sits 41 mV above VREP at tt (auxbias at
    tt, code 3: VB_AUX 6.5 mV above VREP, 2026-12-23). The 8 pF Caux charged
    through 20 kohm on either side settled Mmain's current within 5% only 1.6 us after EN at
    ss_cold in the review's scratch deck; Rbm and Rba are now 10 kohm, and the wake bench gives
    settle_ns 492 and READY 1010 ns after settling at ss_cold (`signoff sim
    signoff/hualna.toml wake --corner ss_cold`, 2026-12-23). NF at ss_hot is 3.57 dB in the
    clean-clone run at 2c0469f (runs/signoff.md), against 3.58 dB before the change.
75. **agree's start state follows the corner.** The new bias nodes moved by up to 0.6 V over the
    corners, and with start values tied to VDD Newton failed at ss_cold, which voided every
    ss_cold run of the first trim search. The nodesets now come from each corner's settled
    operating point, selected by corner_id; Newton converges directly at ss_cold, ss_hot and
    ff_cold (agree at those corners, 2026-12-23).
76. **The ramp bench's operating points.** The old deck solved each gain point from ngspice's
    zero start with the full ladder; at tt and ff_cold about half of the points needed dynamic
    gmin stepping. It now starts each point from nodesets written on the point's own supply
    (vsup, re-evaluated by `alterparam` and `reset`; every value is 0 while vsup is 0, so the
    ramp transient is untouched) and solves it by Newton, then gmin and source stepping, never
    by the transient op; each point prints its supply, ngspice notes any stepping it needed
    below it, and a point that nothing solves gives no figure. Newton alone from these values
    still missed several points at tt, ff_cold and ss_cold, and a failed Newton-only try prints
    an ngspice error that voids the run, so the deck does not try Newton on its own as agree
    does. `reset` also drops `option klu` and `optran`, so both are set again after it. At
    ss_cold every point still needed dynamic gmin stepping (the nodesets were fitted at tt and
    leave out the threshold-referenced branch), and the resets raise the bench's CPU from 1040
    to 1660 s over the five corners (clean-clone run at 2c0469f, runs/signoff.md).
77. **The result on transistors** (`make trim`, runs/trim.md, extracted core, 2026-12-23). At
    the recorded codes:

    | corner | code | IIP3 (dBm) | aux off (dBm) | improvement (dB) | best code | best IIP3 (dBm) |
    |---|---|---|---|---|---|---|
    | tt | 3 | +11.03 | -4.36 | 15.39 | 3 | +11.03 |
    | ss_cold | 4 | +7.00 | -5.25 | 12.25 | 2 | +8.26 |
    | ss_hot | 4 | +7.04 | -4.38 | 11.42 | 4 | +7.04 |
    | ff_cold | 4 | +5.45 | -4.48 | 9.93 | 7 | +6.30 |
    | ff_hot | 4 | +6.49 | -2.54 | 9.03 | 3 | +7.08 |

    Every corner now holds at least 9.0 dB of improvement and +5.45 dBm, against 5.2 dB and
    +0.61 dBm before, and tt reaches 15.4 dB and +11.0 dBm. The tt curve is sharp: codes 2 and
    4 give +7.34 and +8.28 dBm, so one code costs 3 dB there. Over 24 mismatch samples at tt
    (`make mismatch`, runs/mismatch.md) the worst die gives +3.32 dBm and the mean +8.39 dBm,
    with a sigma of 2.14 dB, because the residual is now very small. The aux-bias error over
    the same seeds spans -12.1 to +9.1 mV at 3 sigma (sigma 3.52 mV) against the 6.3 mV that
    costs 1 dB on the new curve (`signoff sim signoff/hualna.toml auxbias --corner tt
    --samples 24`, 2026-12-23), so that row stands on signoff/pending. Two targets are missed:
    - ff_cold's best code is 7, the end of the range, and ff_hot's is 3, so no ff code lies
      within one code of both; ss_cold's best is 2 and ss_hot's 4, so ss's recorded 4 is two
      codes from its cold optimum. At ff the cold corner wants more offset than the hot one,
      at ss less, so no single temperature law of the offset (PTAT, CTAT or a mix) brings both
      processes together; the string's law stays PTAT. Attempts: the plan's string from the
      250 uA replica (review N1: ff_cold still rising at code 7, ff_hot best at 4 or below),
      the string lifted above a 100 uA replica (this table), and the ideal-bias exploration of
      item 71, which put the optima at 38 and 53 to 73 mV (ss) and 65 to 90 and 70 to 110 mV
      (ff, both broad) below VREP.
    - The model's agreement (item 78).
78. **The model at the deep cancellation.** The model gives +4.41 dBm at tt against the
    transistors' +11.03 dBm at code 3 (delta -6.6 dB against the locked 3 dB), and +2.39 to
    +4.12 dBm at the other corners, improvement 6.6 to 9.4 dB (`signoff sim
    signoff/hualna.toml model --corner CORNER --samples 0`, 2026-12-23). Its cubic captures
    the aux's IM3 to about 10% (item 47), which was enough while the transistors' residual was
    10 dB below the main stage's IM3, and is not at a residual 30 dB below it. Attempts, each
    one model run at tt, code 3, in a scratch copy:
    - as built: +4.41 dBm, improvement 9.24 dB;
    - each device's gate drive taken as vgs + eta vbs (eta = gmb/gm) in the polynomial, with
      the bulk's current fitted rather than removed: +5.12 dBm, 10.08 dB;
    - fit windows at 0.7 of the two-tone swing: +4.62 dBm, 9.59 dB.
    What remains is the devices' nonlinear charge, which a memoryless transconductance does
    not carry. The agreement row and the model's +3 dBm target at ff_cold stand on
    signoff/pending.
79. **Crossings** (`make crossings`, runs/crossings.md, 2026-12-23). Every row holds at the six
    crossings: gain 15.44 dB, NF 3.51 dB, S11 -11.94 dB, mu 1.97 and 1.53 with bond wires,
    start-up 207 ns, off current 0.38 uA and power 5.74 mW at worst. Note that the main bias
    now cancels the resistor corner with the device corner as the kit pairs them (ss with high
    R, ff with low R), so at the crossings that split them Mmain's current moves more than at
    the corners: 1.26 mA (ff, high R and C, -20 C) to 2.61 mA (ss, low R and C, -20 C), against
    1.78 to 1.89 mA at the five corners. The two-tone is not among the crossings' benches, so
    the cancellation there is not recorded. One noise run (ff, high R and C, 85 C) converged
    only through ngspice's transient operating point; its NF, 3.51 dB, is in line with the
    other crossings.
80. **The aux bias's mismatch** (`signoff sim signoff/hualna.toml auxbias --corner tt
    --samples 96` on scratch copies of the schematic, 2026-12-23; the auxbias row itself runs 24
    samples). The error is VREP less the offset less the gate voltage at which Maux carries
    its intended current, and over 96 samples of the built circuit its sigma is 3.61 mV: the
    8-unit replica's own threshold (about 2.2 mV), IREP's spread of 2.3% through the replica's
    Vgs (about 1.1 mV), Maux's own threshold over 56 units (vg_int, 1.41 mV) and the offset's
    resistors and sink (1.01 mV). The bound, 6.3 mV at 3 sigma, needs a sigma near 2 mV.
    Attempts, each judged on the same 96 samples (the mean moves with the replica's density
    and a code or RT0 puts it back, so the sigma is the figure):
    - Mrep 16 units at the same 116 uA (eight places more than the array has): sigma 3.24 mV;
    - the beta multiplier's M1, M2 and NCP at L = 2 um and its pfet mirrors (P1, P2, PMAIN,
      PREP, POFS, PCAS) at L = 0.7 um, widths doubled: IREP's spread falls to 1.2% and the
      sigma to 3.08 mV;
    - both: 2.64 mV; and with 32 replica units, which the array has no room for: 2.31 mV,
      or -6.9 to +6.9 mV about a centred mean.
    Maux's own threshold (1.3 to 1.4 mV) and the offset (0.9 mV) stay in every replica scheme,
    so a replica cannot bring the error within 6.3 mV at 3 sigma. Two routes remain: set the
    code on each part, as the datasheet's trim procedure already allows, which leaves at most
    half a code (5.7 mV) on every die; or a servo that senses Maux's own current. Neither is
    built; the row stays on signoff/pending with the built circuit's figure, and none of the
    attempts is built, since the best of them still misses the bound and each costs area or
    the array's dummies.

## Drawn bias blocks and cheaper benches

81. **bias_aux drawn.** The 22 string units and two dummies tied to VSS sit in one row at a
    3.33 um pitch, every unit the same 2.85 by 2.11 um res_high_po cell in one orientation,
    joined alternately at top and bottom. The 14 tree switches sit under their taps, with the
    tree's nodes on metal2 above them, and MD and MS share their source as the two fingers of
    one device. The cell is 81.7 by 23.4 um. Its smallest trim step after extraction is
    9.64 mV at ss_cold and 11.34 mV at tt, equal to the schematic's to four digits (`signoff
    run signoff/bias_aux.toml -j 2`, 2026-12-23). In the first draft each inverter's gates
    were joined by a narrow poly strip that started below the nfet heads, which left 0.165 um
    notches beside the heads (poly.2) and came 0.05 um from IEN's diffusion (poly.4); the strip
    now covers the full head width. A metal1 pad under minimum area on EN and a metal3 notch at
    the sink's jog were also mended.
82. **Magic drops the resistors after a DRC.** A Magic session that runs `drc check` in the
    full style and then `extract all` wrote none of the 24 res_high_po units, while every MOS
    device was there. DRC and extraction run in separate Magic sessions; signoff's own LVS is
    not affected.
83. **A cheaper wake bench.** The wake transient ran to 2.0 us at a 10 ps step and reltol 1e-4,
    about 370 CPU s a corner (1852 over the five in the clean-clone run at 2c0469f). It now
    stops when READY rises and runs on for the 120 ns in which the gain is read, and it steps at
    20 ps at the default reltol. Each change was tried alone at tt in scratch copies
    (2026-12-23, the machine shared with other runs, so the figures compare only with each
    other): the old bench 355 s, gain 16.888 dB; the early stop alone 353 s (run beside more
    jobs); the early stop at the default reltol and 10 ps 237 s, 16.892 dB; and at 20 ps 134 s,
    16.782 dB. Settling (389.3 ns) and READY (1438.9 ns) did not move in any of them. Raising
    ngspice's time-step tolerance, which it lowers to 1 for the sequencer's XSPICE devices, to 7
    (`set xtrtol=7`) gave 137 s too, but stopped with "timestep too small" at a CLK edge at a 10
    ps step, so it is not used. Gating the tone off between settling and READY saved only a
    third. Over the five corners the new bench takes 703 CPU s, 127 to 149 s a corner, and gives
    settling 279 to 488 ns, gain 15.96 to 16.99 dB and READY 982 to 1129 ns after settling
    (`signoff sim signoff/hualna.toml wake -j 3`, 2026-12-23, with bias_aux extracted).
84. **bias_beta drawn.** M1, M2 and M3 sit in two mirror-symmetric rows with the two halves
    swapped between them and M1's two fingers at the rows' centres. P1, P2 and every output
    copy share one 3 by 35 array whose outer rows are one pattern turned 180 degrees, with the
    middle row placed so that every device's centroid lies at the array's centre (the script
    checks this each time it runs). NB and NC are in ABBA order. The RB and RK strings
    alternate over 4 by 10 units and R2 lies between two dummies, every resistor vertical and
    every resistor row ended by dummies tied to their rail. The cell is 99.7 by 128.1 um, and
    its own routing grid runs on metal3 and metal4 at a 0.9 um pitch. On the extraction IREP
    settles before the 20 us supply ramp ends at every corner, at 87.9 uA (ss_cold) to
    158.5 uA (ff_hot) (`signoff run signoff/bias_beta.toml -j 2`, 2026-12-23).
85. **A gate bar missed the short fingers by 25 nm.** The kit's generator puts the gate heads of
    0.18 um fingers alternately at the top and the bottom, and the bottom-headed fingers end
    25 nm below the top heads' poly, so a bar drawn from the heads left a poly.2 gap in every
    cascode. In a row of mixed widths the bar also took its height from the last device only.
    The bar now starts at the lowest finger end read from the generated cell, and a shared bar
    spans all its devices.
86. **Metal3 pads of one net 0.265 um apart.** A via2 entry onto a track and the via3 at the
    next grid node made a notch narrower than 0.3 um (met3.2). Each entry is now a 0.5 um wide
    piece of metal3 covering both grid nodes next to its track.
87. **Stubs of one net from two rows 0.275 um apart** (met1.2, via.2), where a mirror unit's
    drain and its cascode's source met one track from below and above. Such stubs within
    0.41 um now share one via1 and a metal1 bridge, and stubs of different nets that close stop
    the script. A tap's end contact also stood 0.115 um from a dummy's gate stub (met1.2); each
    tap now reaches 0.8 um past its row.
88. **The RB and RK links cross at the strings' turn.** In that channel one string's link lies
    over the other's at one column and under it at the next, so no track order works. Nets that
    cross get a track on each side of the channel, and the router joins them.
89. **Magic's per-finger extraction tripled the supply bench's cost** (350.5 against 102.1 CPU s
    at tt, 439 fingers against 125 devices). As for the core (item 37), merge_fingers.tcl now
    also reads poly resistors and drops dummies that the schematic does not list, and hualna's
    rows use the merged netlist. Supply then takes 125 to 154 s at tt, with power 4.8851
    against 4.8836 mW and off current 0.245 against 0.270 uA; the start-up bench's CPU doubles
    (5.2 to 10.4 s) and its slowest start moves from 147.7 to 185.7 ns (`signoff sim
    signoff/hualna.toml supply --corner tt` and `startup --corner tt` in scratch copies,
    2026-12-23).
90. **The start-up fault follows the drawn bias.** startup_open cut SIN and SVP from the core in
    the schematic only, and once hualna simulated bias_beta's extraction the faulted schematic
    no longer matched it, so the fault's runs could not start (`signoff run
    signoff/hualna.toml`, 2026-12-23: "not an extraction of this cell"). The patch now cuts the
    same two connections in layout/bias_beta.tcl as well, and the fault rebuilds the layout and
    its merged extraction; the startup row then gets no start_ns at four of the five corners
    (`signoff run signoff/hualna.toml --only faults`, 2026-12-23).

## Compression

91. **P1dB on the transistors** (`make p1db`, runs/p1db.md, 2026-12-23 at 443522b). One tone at
    2.44 GHz into the whole macro with the extracted core compresses by 1 dB at -7.86 dBm at tt,
    -8.95 dBm at ss_cold and -5.87 dBm at ff_hot, with at most +0.06 dB of expansion before it
    (ff_hot, -12 dBm). At -8 dBm at tt, X falls to 0.12 V at the gates' peaks while Mmain's Vgs
    reaches 1.15 V, so Mmain and Maux leave saturation; X stays above 70 mV even 3 dB past the
    1 dB point. The gain from RFIN falls less (0.72 against 0.94 dB at -8 dBm), because the
    input match moves with power. ss_hot and ff_cold are not swept.
92. **The model's polynomials over the full swing.** Each device gets every term v^m u^n up to
    m + n = 7 for the compression sweep alone, fitted by least squares over an 11 by 11 grid
    (the gates and RFOUT to the EMF of a -3 dBm tone, X from 50 mV to the same distance above
    its bias); the two-tone runs keep the cubic fitted over the two-tone swing, so the IIP3
    figures do not move. Scratch runs at tt that reused one model run's fit files (2026-12-23,
    not reproducible from the repository) found on one wide rectangular window: order 5 put
    the small-signal gain 1.8 dB high and P1dB at -14.0 dBm, order 6 1.3 dB high and
    -11.4 dBm, because the grid's corners that the circuit never reaches (gate and X both
    high, tens of mA) dominate the least squares; the cubic with only orders 4 to 7 fitted
    on top compressed 0.8 dB early (-8.70 dBm). Order 7 over all terms, with a narrower window
    on X than on the gates, gives -7.29 dBm at tt against the transistors' -7.86 dBm, and
    -8.58, -7.71, -6.53 and -5.04 dBm at ss_cold, ss_hot, ff_cold and ff_hot (`signoff sim
    signoff/hualna.toml model --samples 0`, 2026-12-23, at 11e8da0): +0.57, +0.37 and +0.83 dB
    against the transistors at tt, ss_cold and ff_hot. The model expands by 0.24 to 0.70 dB
    where the transistors hardly do, the same excess of positive IM3 that keeps the IIP3
    agreement open. The project row p1db_agreement holds the model within 1 dB of -7.86 dBm at
    tt.
93. **The first full grid missed ff_hot's compression.** With the gates to a -5 dBm tone and X
    to -8 dBm, ff_hot reached the fit's edge with the gain only 0.87 dB down, and ff_cold's
    -5 dBm transient stopped outside the fit with "timestep too small", since ff_hot's X sits
    higher (0.56 V) and swings further. The gates now sweep to a -3 dBm tone and X from 50 mV.
94. **Slow DC points at ss_cold.** 573 of the full grid's 606 points needed gmin stepping at
    gmin 1e-15; itl2 at 200 made the sweep slower (538 against about 240 s), and gmin 1e-12
    removed the stepping but not the cost. A 10 Gohm shunt (rshunt) during the full sweeps only
    took a 5-point test from 10381 to 219 Newton iterations. The two-tone sweeps, without the
    shunt, still take about 194 s at ss_cold.
95. **The model bench's cost.** Mismatch samples (SIGNOFF_SEED set) now skip the full sweeps
    and every power sweep; before, every sample ran the compression sweep as well. The model
    bench over the five corners and 24 samples fell from 1088 to 667 CPU s, run back to back
    (`signoff sim signoff/hualna.toml model -j 2`, 2026-12-23, at ecbead9 and 4fb8363), and
    the compression runs use reltol 1e-4, which moves the gain by under 0.001 dB against
    1e-6 at a third of the CPU. A first sweep of the transistors' record failed at tt -8 dBm
    because model/bench.py, which its post imports, was edited while it ran; the committed
    record is a fresh run from a clean commit.

## The ramp bench's cost and its count

96. **The ramp bench's CPU.** The old deck spent 253 of 301 CPU s at tt in its transient, 26206
    timepoints of which 13329 came before the first clock edge, held to 5 ns while nothing
    switched; its 21 gain points took 46 s, each solved twice, because .ac solved the operating
    point again after the separate op. The deck now ramps to 1 us before the first clock edge
    with the step set by truncation error alone (`set nostepsizelimit`, 278 steps at tt), then
    resumes at 5 ns, so the clocked part takes the old steps. It scans the supply down from the
    top to the first point 1 dB off and refines in 10 mV steps above it, which gives the same
    settle supply on the same 10 mV grid with 11 to 17 points instead of 18 to 25
    (tests/test_ramp.py), and solves each point once, by its .ac. Over the five corners, each
    run beside the old deck (`signoff sim signoff/hualna.toml ramp --corner C`, 2026-12-23), the
    CPU falls from 1036 to 604 s, with READY, the settle supply and the gain unchanged at tt,
    ss_cold and ss_hot. The old guard against an unsolved point never fired, since an `if` on a
    missing vector is false; the deck now tests for a solved point. The clocked part (about
    22 steps a period from 1.2 V, 95 s at tt) sets the floor.
97. **The ramp's sequencer can miscount.** At 5 ns steps each clock edge is crossed in steps of
    0.1 to 0.5 ns, much longer than the flops' switching and the clock tree's skew, so a run can
    gain or lose counts: the old deck gained 3 at ff_cold, the new one loses 1 at ff_cold and 1
    at ff_hot (READY 125 and 31 ns early), and which corners miscount shifts with any small
    change of the steps. trtol 3 counted right at tt, ff_cold and ff_hot, trtol 2 lost a count
    at ff_cold, so neither is a proven fix; ngspice keeps one step limit a transient, and
    options changed at a stop other than nostepsizelimit do not apply on resume. The bench now
    prints ramp_pok_ready_ns (POK to READY, 1.28 to 1.31 us for a right count), so a miscount
    shows in every run. It moves READY by at most about 190 ns against lag margins of 1.76 us
    and more, so the verdict cannot change; it stands on signoff/pending (ramp_count).

