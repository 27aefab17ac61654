Design review
=============

Each fault that the plan's review (R1 to R10), its second reading (S1) and the review of the first
landing (H1 to H8) found, with the failing case, its severity, the fix or the reason for none,
and the run or test that covers it. Severity: *high* breaks a binding row or a check, *medium*
breaks a figure or a budget the rows depend on, *low* costs margin or cost. Figures come from
the runs named in the last column; runs/signoff.md records the sign-off run (command, date,
commit), runs/trim.md the trim search and runs/mismatch.md the mismatch run.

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
     - supply.off_ua at 85 C and wake.settle_ns at every corner (runs/signoff.md). TBD_R1
   * - R2
     - A free-running 32 MHz clock draws about 7 uA with EN low and puts harmonics at 2.400,
       2.432 and 2.464 GHz
     - high
     - Glitch-free clock gate enabled by EN and not READY; the supply bench carries the
       sequencer as the kit's transistor-level cells
     - supply.off_ua with CLK running; tests/logic/run.sh finds no gated-clock edge with EN
       low or after READY. TBD_R2
   * - R3
     - Per-corner trim codes re-trim one die across temperature
     - high
     - One code per process: tt, one shared by ss_cold and ss_hot, one by ff_cold and ff_hot,
       each maximising the worse IIP3 of its corners
     - `make trim` (runs/trim.md): eight codes at five corners. TBD_R3
   * - R4
     - A 10 to 15 mV trim step and a bias on the K3 plateau cannot give 10 dB
     - medium
     - Step <= 5 mV (3.2 to 4.5 mV a code over the corners), offset PTAT, Maux on the
       exponential flank. The trim turned out to have little authority (H2)
     - runs/trim.md, code-to-code IIP3 at every corner. TBD_R4
   * - R5
     - A one-unit replica gives 2.8 to 3.1 mV of aux-bias sigma, about 4 dB of IIP3 at the
       worst of 24 samples
     - high
     - Mrep has Maux's 32 units, interleaved with them in the common-centroid array; every
       unit is its own instance, so each keeps its own mismatch draw
     - auxbias (project row aux_bias_mismatch, 24 samples at tt) and `make mismatch`
       (runs/mismatch.md, 24 samples of the transistor two-tone). TBD_R5
   * - R6
     - A Q = 10 tank load gives about 50 dB of gain, and the two-tone output clips
     - high
     - 90 ohm across Ld: 15 to 17 dB over the band and corners
     - ac.gain_db at every corner (runs/signoff.md); the agree bench's fundamental at RFOUT.
       TBD_R6
   * - R7
     - Mmain near its own K3 null leaves the aux nothing to cancel
     - medium
     - TBD_R7fix
     - doc/fit-report.md (`make fit`) and the cancellation at every corner in runs/trim.md.
       TBD_R7
   * - R8
     - Second-order products through the shared Ls remix into IM3 that a bare polynomial model
       misses
     - medium
     - Maux's source on VSS (modified derivative superposition); the model (next) carries K2
       inside the real linear network
     - agree.delta_db once the model exists (pending); the shared-Ls stall is design note 1
   * - R9
     - A start-up that only kicks on an edge, or a dead bias, can pass
     - high
     - DC-sensing start-up; slow ramp with EN tied to VDD; every EN-high deck gives no figure
       below half the nominal main current
     - startup.start_ns in three cases and op_on; the planted fault startup_open;
       tests/test_dead_bias.py (the stab deck with EN held low gives no mu_min). TBD_R9
   * - R10
     - The two-tone floor and run time were under-budgeted
     - medium
     - A linear reference network in the same transient shows the floor; tolerances and step
       from convergence runs (design notes 33 and 39)
     - agree.floor_dbc against agree.im3_dbc; the run record's CPU seconds. TBD_R10
   * - S1
     - With EN tied to VDD on a slow ramp, READY rose before the gain settled
     - high
     - POK also waits for a supply detector (design notes 26 and 27)
     - ramp bench, project row ready_after_ramp at every corner. TBD_S1
   * - H1
     - The reported improvement includes Maux's linear gain (about 0.9 of the 6.0 dB at tt)
     - medium
     - agree prints both runs' gains and Mmain's gate drive, and the improvement less what the
       linear changes alone give (cancellation_db)
     - agree at tt (runs/signoff.md) and every code and corner of runs/trim.md. TBD_H1
   * - H2
     - The trim has no authority: IIP3 within 0.45 dB over the eight codes at tt
     - low
     - None in this design: the binding rows need no more, and the cancellation is
       phase-limited (Mmain's drive lags V(G) through Ls, Maux's does not). The stretch row
       keeps its three recorded attempts; a phase correction comes after the specification
       is built
     - runs/trim.md, every code at every corner. TBD_H2
   * - H3
     - An ideal supply hides a supply resonance: with 1 nH and 0.1 ohm bond wires on VDD and
       VSS, mu fell to -1.5 near 1.2 GHz (Cdec with the two wires)
     - high
     - Cdec damped by 14.5 ohm of res_generic_po in series
     - ac and stab run a bond-wire case; project row stability_bond (mu >= 1 at every
       corner). TBD_H3
   * - H4
     - A drawn array loads the gate more than the estimate: S11 at ss_cold fell from -11.7 to
       -8.7 dB on the first extraction
     - medium
     - Cgsx 150 to 117 fF and Lg 11.5 to 11.2 nH, tuned on the extracted core
     - ac on the extracted core at every corner. TBD_H4
   * - H5
     - The fit report compared K3 at each device's own gate (Caux divider 0.85, not 0.95)
     - low
     - The report refers both to V(G) through the divider and Mmain's degeneration, measured
       by an AC run at each corner; lna_network's comment and design note 3 corrected
     - doc/fit-report.md (`make fit`). TBD_H5
   * - H6
     - A TRIM-bit reversal moves IIP3 by under 0.5 dB and would not be caught
     - medium
     - The second circuit fault is the offset string reversed (VB_AUX = VREP + offset); it
       comes with the model, which it must fail
     - pending (fault_offset_reversed) until the model exists
   * - H7
     - CI did not finish on a machine about 5 times slower per core
     - high
     - TBD_H7fix
     - runs/signoff.md, CPU seconds per run and the 8-core and 2-core estimates. TBD_H7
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
