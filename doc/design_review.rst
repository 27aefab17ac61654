Design review
=============

Each fault that the plan's review (R1 to R10), its second reading (S1) and the review of the first
landing (H1 to H8) found, with the failing case, its severity, the fix or the reason for none,
and the run or test that covers it. Severity: *high* breaks a binding row or a check, *medium*
breaks a figure or a budget the rows depend on, *low* costs margin or cost. Figures come from
the runs named in the last column; runs/signoff.md records the sign-off run (command, date,
commit), runs/trim.md the trim search and runs/mismatch.md the mismatch run. The figures of R1 to H8
are those of the first circuit (Maux's source on VSS), from the clean-clone run at commit
b8f56ed unless a row names another run; the circuit now built is the modified one of M1 to M7,
whose sign-off run is the clean-clone run at commit 5fa00c2 (runs/signoff.md).

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 33 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run or test, and result
   * - R1
     - A resistor-biased cascode gate with tau <= 50 ns draws 24 to 120 uA with EN low at
       ff_hot; sized for 1 uA its tau is >= 1.2 us
     - high
     - CASG is a bias_beta current (30 uA at tt) into a cascode replica, decoupled by 2 pF, so
       it stops with every bias current; the switch only discharges it
     - supply.off_ua at 85 C and wake.settle_ns at every corner (runs/signoff.md). off_ua 0.21 to 0.31 uA at 85 C over the five processes with the routed sequencer (limit 2 uA); settle_ns 459 ns at worst, ss_cold (limit 1000 ns) (`make check` in a clean clone, 2026-12-22, commit b8f56ed; runs/signoff.md). Met
   * - R2
     - A free-running 32 MHz clock draws about 7 uA with EN low and puts harmonics at 2.400,
       2.432 and 2.464 GHz
     - high
     - Glitch-free clock gate enabled by EN and not READY; the supply bench carries the
       sequencer as the kit's transistor-level cells
     - supply.off_ua with CLK running; tests/logic/run.sh finds no gated-clock edge with EN
       low or after READY. off_ua as in R1, with CLK running and the logic's leakage included; the unit test's 140 checks pass. Met
   * - R3
     - Per-corner trim codes re-trim one die across temperature
     - high
     - One code per process: tt, one shared by ss_cold and ss_hot, one by ff_cold and ff_hot,
       each maximising the worse IIP3 of its corners
     - `make trim` (runs/trim.md): eight codes at five corners. Codes 1 (tt), 7 (ss), 0 (ff), 2026-12-22, schematic core; with them the worst IIP3 is -1.05 dBm (ss_cold). Met. The cold and hot optima of each process lie 7 codes or more apart, against the plan's 2 (pending: trim_temperature_tracking; design note 42)
   * - R4
     - A 10 to 15 mV trim step and a bias on the K3 plateau cannot give 10 dB
     - medium
     - Step <= 5 mV (3.2 to 4.5 mV a code over the corners), offset PTAT, Maux on the
       exponential flank. The trim turned out to have little authority (H2)
     - runs/trim.md, code-to-code IIP3 at every corner. Step 3.8 mV a code at tt (auxbias at tt, 2026-12-22: 30.40 mV at code 1, eight units); the IIP3 moves 0.37 dB over the eight codes at tt and 0.77 to 0.98 dB at the other corners. Step met; the improvement stays under the stretch row (H2)
   * - R5
     - A one-unit replica gives 2.8 to 3.1 mV of aux-bias sigma, about 4 dB of IIP3 at the
       worst of 24 samples
     - high
     - Mrep has Maux's 32 units, interleaved with them in the common-centroid array; every
       unit is its own instance, so each keeps its own mismatch draw
     - auxbias (project row aux_bias_mismatch, 24 samples at tt) and `make mismatch`
       (runs/mismatch.md, 24 samples of the transistor two-tone); model.iip3_dbm over 24
       samples (row iip3_mismatch). Aux-bias error mean -0.24 mV, sigma 2.47 mV, mean +- 3 sigma -7.7 to +7.2 mV against +-35.9 mV (`signoff sim signoff/hualna.toml auxbias --corner tt --samples 24`, 2026-12-22; design note 44); two-tone over 24 samples: worst -0.60 dBm, sigma 0.31 dB (runs/mismatch.md); the model over the same 24 seeds: worst -2.05 dBm, sigma 0.62 dB (`make check` in a clean clone, 2026-12-22, commit b8f56ed; runs/signoff.md); design note 50). Met. The sigma is above the plan's 2 mV target
   * - R6
     - A Q = 10 tank load gives about 50 dB of gain, and the two-tone output clips
     - high
     - 90 ohm across Ld: 15 to 17 dB over the band and corners
     - ac.gain_db at every corner (runs/signoff.md); the agree bench's fundamental at RFOUT.
       Gain 15.70 to 16.87 dB over the band and the corners on the extracted core; agree's fundamental at RFOUT -24.5 dBV (59 mV peak) a tone at tt (`make check` in a clean clone, 2026-12-22, commit b8f56ed; runs/signoff.md). Met
   * - R7
     - Mmain near its own K3 null leaves the aux nothing to cancel
     - medium
     - None needed: the aux-off stage's IM3 is as strong at the cold corners as at tt (-50.5 and -50.9 against -50.2 dBc), and ff_cold cancels best of the five corners (6.2 dB). The limit at ss_cold is the offset's temperature law (design note 42)
     - doc/fit-report.md (`make fit`) and the cancellation at every corner in runs/trim.md.
       Fitted K3_main -14.7 and -11.9 mA/V^3 at ss_cold and ff_cold against -35.4 at tt, yet improvement > 0 at every corner and code (2.9 to 6.2 dB, schematic core); model.improvement_db 0.9 to 4.6 dB, above zero at every corner (`make check` in a clean clone, 2026-12-22, commit b8f56ed; runs/signoff.md). Closed
   * - R8
     - Second-order products through the shared Ls remix into IM3 that a bare polynomial model
       misses
     - medium
     - Maux's source on VSS (modified derivative superposition); the Verilog-A model carries
       K2 inside the macro's own linear network (design note 47)
     - agree.delta_db at tt, and the model's IIP3 with K2 set to zero (model.k2_zero_iip3_dbm).
       delta_db -0.57 dB (model -0.50 dBm, transistors +0.07 dBm); with K2 zeroed the model
       gives -2.09 dBm, so the remix is worth 1.6 dB and the model must keep it (`make check` in a clean clone, 2026-12-22, commit b8f56ed; runs/signoff.md); design note 49). Met
   * - R9
     - A start-up that only kicks on an edge, or a dead bias, can pass
     - high
     - DC-sensing start-up; slow ramp with EN tied to VDD; every EN-high deck gives no figure
       below half the nominal main current
     - startup.start_ns in three cases and op_on; the planted fault startup_open;
       tests/test_dead_bias.py (the stab deck with EN held low gives no mu_min). start_ns 114 to 241 ns (limit 500 ns), op_on at every corner; startup_open caught by the faults check; the dead-bias test passes (`make check` in a clean clone, 2026-12-22, commit b8f56ed; runs/signoff.md). Met
   * - R10
     - The two-tone floor and run time were under-budgeted
     - medium
     - A linear reference network in the same transient shows the floor; tolerances and step
       from convergence runs (design notes 33 and 39)
     - agree.floor_dbc against agree.im3_dbc, model.floor_dbc against model.im3_dbc; the run
       record's CPU seconds. Model floor -136 to -146 dBc against IM3 -56 to -63 dBc over the
       corners and samples (`make check` in a clean clone, 2026-12-22, commit b8f56ed; runs/signoff.md). Floor -137.5 dBc against an IM3 of -60.1 dBc at tt (`make check` in a clean clone, 2026-12-22, commit b8f56ed; runs/signoff.md); CPU seconds of every run in runs/signoff.md. Met
   * - S1
     - With EN tied to VDD on a slow ramp, READY rose before the gain settled
     - high
     - POK also waits for a supply detector (design notes 26 and 27)
     - ramp bench, project row ready_after_ramp at every corner. ramp_ready_lag_ns 3811 ns (ff_hot) to 11384 ns (ss_cold) (`make check` in a clean clone, 2026-12-22, commit b8f56ed; runs/signoff.md). Met. At ff_hot the gain settles at 1.39 V on the extracted core and POK rises at 1.44 V, 50 mV ahead
   * - H1
     - The reported improvement includes Maux's linear gain (about 0.9 of the 6.0 dB at tt)
     - medium
     - agree prints both runs' gains and Mmain's gate drive, and the improvement less what the
       linear changes alone give (cancellation_db)
     - agree at tt (runs/signoff.md) and every code and corner of runs/trim.md. Extracted core at tt, code 1 (`signoff sim signoff/hualna.toml agree --corner tt`, 2026-12-22): improvement 4.79 dB, of which 0.26 dB is linear (Maux adds 1.77 dB of gain and raises Mmain's drive 0.42 dB), cancellation 4.53 dB
   * - H2
     - The trim has no authority: IIP3 within 0.45 dB over the eight codes at tt
     - low
     - None in this design: the binding rows need no more, and the cancellation is
       phase-limited (Mmain's drive lags V(G) through Ls, Maux's does not). The stretch row
       keeps its three recorded attempts; a phase correction comes after the specification
       is built
     - runs/trim.md, every code at every corner. First circuit: IIP3 moved 0.37 dB over the codes at tt and at most 0.98 dB at another corner. The modified circuit (M1 to M7) moves it 3.5 to 6.7 dB except at ss_cold (1.6 dB), and the model's improvement at tt is 11.2 dB, so the stretch row is met (clean-clone run at 5fa00c2, runs/signoff.md). Closed but for ss_cold (M1)
   * - H3
     - An ideal supply hides a supply resonance: with 1 nH and 0.1 ohm bond wires on VDD and
       VSS, mu fell to -1.5 near 1.2 GHz (Cdec with the two wires)
     - high
     - Cdec damped by 14.5 ohm of res_generic_po in series
     - ac and stab run a bond-wire case; project row stability_bond (mu >= 1 at every
       corner). mu_bond_min 1.55 to 1.65 over the five corners (`make check` in a clean clone, 2026-12-22, commit b8f56ed; runs/signoff.md), 1.52 at worst over the crossings (runs/crossings.md). Met
   * - H4
     - A drawn array loads the gate more than the estimate: S11 at ss_cold fell from -11.7 to
       -8.7 dB on the first extraction
     - medium
     - Cgsx 150 to 117 fF and Lg 11.5 to 11.2 nH, tuned on the extracted core
     - ac on the extracted core at every corner. S11 -12.34 dB at worst (ff_cold), gain 15.70 dB at worst (ss_cold) on the extracted core (`make check` in a clean clone, 2026-12-22, commit b8f56ed; runs/signoff.md). Met
   * - H5
     - The fit report compared K3 at each device's own gate (Caux divider 0.85, not 0.95)
     - low
     - The report refers both to V(G) through the divider and Mmain's degeneration, measured
       by an AC run at each corner; lna_network's comment and design note 3 corrected
     - doc/fit-report.md (`make fit`). At tt the divider is 0.849 and Mmain sees 0.988 of V(G); K3_aux / -K3_main is 2.56 at the recorded code referred to V(G), 4.03 at the devices' own gates (`make fit`, 2026-12-22). Closed
   * - H6
     - A TRIM-bit reversal moves IIP3 by under 0.5 dB and would not be caught
     - medium
     - The second circuit fault is a bias slip that fails spec:iip3 through the model: Rba
       returned to VB_MAIN, as a copied Rbm line would leave it. The planned reversal of the
       offset string cannot be made by a wiring slip here (design note 52)
     - [[fault]] aux_bias_net (tests/faults/aux_bias_net.patch): the model's IIP3 at tt falls
       to -8.91 dBm at tt; caught by the faults check (`make check` in a clean clone, 2026-12-22, commit b8f56ed; runs/signoff.md)
   * - H7
     - CI did not finish on a machine about 5 times slower per core
     - high
     - Each long bench made cheaper and shown against its old figure (design notes 36 to 40): agree at a 4 ps cap with 45 ns of settling and an idle sequencer of kit transistors; the merged-finger extraction (half the cost of each transient step); KLU in every transient; the ramp stops at READY, clocks from 1.2 V and scans down from the top supply (11 to 17 points, design note 96); wake ends at 2.0 us. Every bench's minutes are at least 15 times its CPU seconds here
     - runs/signoff.md, CPU seconds per run and the 8-core and 2-core estimates. Clean-clone `.ci/run` with an empty HOME, SIGNOFF PASS for lna_core and OPEN for hualna with every open row pending: 1019 s on 8 cores at commit 10a1c70, 1672 s at e7fd981, 1851 s at 76d86ca and 2059 s at b900c17 (2026-12-22), the same work, the later three with every run about twice as slow on this virtual machine (6422, 11482, 12461 and 14060 CPU s of simulation). The e7fd981 run needs at least 23.9 min on 8 cores and 95.7 min on 2 (its record, runs/signoff.md as committed in 00f4233); the slowest, 26 and 104 min. This machine ran the first landing's agree deck for over 20 minutes where the landing machine took 248 s, so it is itself at least four times slower per core. Under 30 minutes in two of the four runs and 31 and 34 minutes in the slowest two. With the model bench, the logic bench, the flow and the routed sequencer added, the clean-clone run at commit 7431c91 took 2793 s (46.5 min) on 8 cores, 16386 CPU s of simulation, at least 34.1 min on 8 cores and 136.5 min on 2 at this machine's speed (its record, runs/signoff.md as committed in e4d0a49); wake is 7572 CPU s of it. A second clean-clone run at commit e4d0a49 took 1918 s (32 min, 10891 CPU s), and a third at b8f56ed 2418 s (40 min, 14743 CPU s; at least 30.7 min on 8 cores and 122.9 min on 2, runs/signoff.md). With the wake bench stopped at READY, the ramp's idle steps and extra supplies cut and the model's samples without power sweeps, the clean-clone run at a095c37 took 758 s on 8 cores and 3098 CPU s of simulation, 3079 of them hualna's (at least 6.4 min on 8 cores and 25.7 on 2, runs/signoff.md, 2026-12-23), 98 over the 3000 CPU s budget. Open (pending ci_time)
   * - H8
     - XPCAS, the CASG current source, is in triode at ss_hot (Vsd 85 mV, Vdsat 142 mV),
       so CASG follows VDD
     - low
     - None: harmless. At ss_hot Mmain keeps 0.33 V of Vds above its Vdsat (0.466 against
       0.139 V); from 1.62 to 1.70 V CASG rises 36 mV, Mmain's current 2.4 % and NF moves
       0.04 dB
     - noise bench at ss_hot with the device's operating point printed, `signoff sim
       signoff/hualna.toml noise --corner ss_hot --schematic --at vdd=1.62,1.70`,
       2026-12-21 (design note 41); wake, ac and stab at ss_hot in runs/signoff.md

Review of the modified derivative superposition (M1 to M7)
----------------------------------------------------------

One reading of the plan in design notes 60 to 63 and the specification, by a reviewer who had no
part in the plan, with plain ngspice decks at the five corners' own supply, temperature and
resistor and capacitor corners (the sign-off's headers), on the extracted core and on the
schematic, 2026-12-22. The plan was then changed as the fixes say (design note 64), and the
runs in the last column are of the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 33 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run or test, and result
   * - M1
     - ss_cold stays phase-limited: 5.4 dB of improvement at best over the eight codes, and the
       trim moves IIP3 by 0.9 dB, against the targets of 6 dB and 3 dB. The kit's
       high-resistance corner lowers the beta multiplier's current and Mmain's gm, and the aux's
       IM3 turns 14 to 19 degrees off anti-phase
     - medium
     - None in this change: a main bias that does not follow the resistor corner is a
       bias_beta redesign. The offset now starts at VREP (code 0), so the highest bias is
       in reach. Three recorded attempts (design note 64); the rows stay on pending
     - `make trim` (runs/trim.md): ss_cold 5.23 dB at code 2, IIP3 over the codes 1.58 dB.
       Exploration at ss, -20 C, 1.62 V: 19.2 degrees with the high-resistance corner, 4.9 with
       the low one. Open (pending iip3_improvement_ss_cold, trim_authority_ss_cold)
   * - M2
     - Power at tt 5.04 mW at code 1, over the 5 mW target: Maux draws 365 to 375 uA
     - medium
     - Mrep near Maux's density: 24 units at 250 uA instead of 500 uA (0.45 mW less)
     - supply at tt, recorded code 0: 4.58 mW (`signoff sim signoff/hualna.toml supply --corner
       tt`, 2026-12-22). Met (row power_target)
   * - M3
     - ff_hot's IIP3 moves only 2.84 dB over the eight codes of the plan's string
     - medium
     - The string's fixed units removed: the codes span 0 to 80 mV below VREP
     - runs/trim.md: ff_hot moves 3.53 dB over the codes, improvement 6.34 dB at the recorded
       code 0. Met
   * - M4
     - Caux's charge through Rbm and Rba settles with 270 to 300 ns, five times the plan's
       50 ns rule; GA is within 1 mV of final only at about 1.3 us
     - medium
     - None: the 50 ns rule serves the wake-up row, which holds with a wide margin, and Rbm
       and Rba at 5 kohm leave the cancellation as it was (design note 64) while they would
       cost noise figure at ss_hot, where NF is 3.58 dB against the 3.7 dB target. Recorded as
       an exception to the budget
     - wake at ss_cold and tt: settle_ns 238 and 172 ns against 1000 ns, READY 1295 and 1298 ns
       after settling (`signoff sim signoff/hualna.toml wake --corner ss_cold,tt`, 2026-12-22).
       Met
   * - M5
     - The trim step is 11.4 mV against the plan's 5 mV, and half a step plus 2 sigma of the
       aux-bias error (11.4 mV) exceeds the 7.5 mV budget
     - medium
     - None: a 5 mV step over eight codes spans 35 mV, too little for the 3 dB of trim
       authority that ff_hot needs (3.53 dB over 80 mV). Half a step costs 0.4 dB at tt. The
       aux-bias row's bound now comes from the new trim record (13.8 mV)
     - runs/trim.md; auxbias over 24 samples at tt: mean +- 3 sigma -11.2 to +10.8 mV against
       +-13.8 mV, sigma 3.67 mV (`signoff sim signoff/hualna.toml auxbias --corner tt
       --samples 24`, 2026-12-22). Met for the row; the plan's 2 mV sigma target is missed
   * - M6
     - The IIP3 spread over mismatch grows about six times (sigma 1.77 dB on the schematic),
       and two of 24 dies improve by under 8 dB
     - low
     - None: every die stays above the 0 dBm target. The spread is the price of a small
       residual; the model's mismatch row and `make mismatch` both record it
     - `make mismatch` (runs/mismatch.md, extracted core, code 0): worst +1.94 dBm, sigma
       1.26 dB. Met for the targets
   * - M7
     - The plan quoted 13.3 dB at tt for the network before its retune; the retuned network
       (Lg 10.8 nH, Cgsx 80 fF) gives 10.7 dB in the same exploration
     - low
     - Figures now quoted for the network as built; the retune keeps S11 and gain at the band
       edges, which the old network would lose with the larger aux
     - runs/trim.md at tt: 10.24 dB. Met

Review of cancellation at every corner (N1 to N7)
-------------------------------------------------

One reading of the plan in design notes 69 to 72 and the targets, by a reviewer who had no part
in it, on the extracted core at the five corners with the plan's core, network and string built
and an ideal current into VB_MAIN standing in for the constant main bias, 2026-12-23. The fixes
were then built (design notes 73 to 76), and the last column names the runs of the circuit as
built.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 33 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run or test, and result
   * - N1
     - ff cannot share a code: ff_cold still rises at code 7 (+6.82 dBm) while ff_hot is best
       at code 4 or below; the PTAT string drops 86 mV at ff_cold and 113 mV at ff_hot at
       code 7
     - high
     - None that holds both processes: ss wants the opposite temperature law (design note
       77). The codes are picked for the worse corner of each process, and every corner
       keeps 9 dB and +5.45 dBm
     - `make trim` (runs/trim.md): ff_cold best at code 7, ff_hot at 3, recorded 4 (+5.45
       and +6.49 dBm). Open (pending trim_centre)
   * - N2
     - The model misses the transistors by -5.93 dB at tt (locked agreement row, 3 dB), and
       gives under +3 dBm at ss_cold and ff_hot
     - high
     - Three recorded attempts at the model (design note 78); the devices' nonlinear charge is
       outside a memoryless polynomial
     - model at the five corners: +2.39 to +4.41 dBm; delta at tt about -6.6 dB (agree in the
       sign-off run, runs/signoff.md). Open (pending model_agreement)
   * - N3
     - Power at tt 5.06 mW against the 5 mW target, with Mmain at 1.74 mA
     - high
     - IREP 250 to 100 uA, near Maux's density, with one string unit lifting the codes
       (design note 74)
     - supply at tt: 4.88 mW (clean-clone run at 2c0469f, runs/signoff.md). Met, 2% margin
   * - N4
     - ff_hot's improvement 8.37 to 8.60 dB at codes 5 and 6, under 8% above 8 dB
     - medium
     - The lifted string moved ff_hot's optimum into the range
     - runs/trim.md: ff_hot 9.03 dB at the recorded code 4. Met
   * - N5
     - The aux-bias row still held 390.07 uA (40 units, old code), +34 mV nominal error; with
       the tt curve now sharp its re-derived bound is about 5 mV, under the 3 sigma spread
     - high
     - i_int 710.29 uA (56 units, code 3); bound 6.3 mV from the quadratic through codes 2 to 4.
       The row stays open: the spread is Mrep's and Maux's threshold mismatch, and the
       transistors' own two-tone over the same seeds is the figure that matters
     - auxbias over 24 samples at tt: -12.1 to +9.1 mV at 3 sigma against +-6.3 mV; `make
       mismatch`: worst die +3.32 dBm. Three attempts over 96 samples (design note 80), best
       sigma 2.31 mV (32 replica units and a better-matched beta multiplier, not built): out
       of reach for a replica. Open (pending aux_bias_mismatch)
   * - N6
     - NF at ss_hot 3.41 dB against 3.7 dB (7.8% margin) with Mmain 10% low
     - medium
     - The main bias now holds ss_hot at 1.81 mA; Rbm at 10 kohm (N7) costs 0.1 dB
     - noise at ss_hot: 3.57 dB (clean-clone run at 2c0469f, runs/signoff.md), against
       3.58 dB before the change. Met, 3.5% margin
   * - N7
     - The 8 pF Caux behind 20 kohm on each side settles Mmain's current within 5% only
       1.57 us after EN at ss_cold, past READY
     - medium
     - Rbm and Rba 10 kohm
     - wake: settle 492 ns at worst (ss_hot), READY 978 ns later at worst (clean-clone run at
       2c0469f, runs/signoff.md). Met
