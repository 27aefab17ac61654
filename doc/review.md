# hualna review table

Each finding of the plan's design review (R1 to R10), and each case of the second review of the
plan (S1), with the run or test that shows it and its result. Figures are schematic transistors
from `signoff run signoff/hualna.toml` unless a row names another run; runs/signoff.md records
the run (date, commit). A finding whose part is not built yet says so; such parts stand on
signoff/pending.

| # | finding | run or test | result |
|---|---|---|---|
| R1 | A resistor-biased cascode gate cannot meet off current and wake-up together | supply.off_ua at ff_hot and wake.settle_ns at ss_cold; CASG from a bias_beta current into a cascode replica, decoupled by 2 pF, tau 22 to 40 ns over corners | off_ua 0.21 to 0.30 uA at 85 C over the five processes (0.30 uA at ff, limit 2 uA); settle_ns 438.5 ns at ss_cold (limit 1000 ns). Met |
| R2 | The free-running sequencer clock breaks the off current and puts spurs in band | supply.off_ua with CLK running at 32 MHz and the sequencer as transistor-level kit cells; tests/logic/run.sh counts gated-clock edges with EN low and after READY (none allowed) | off_ua as in R1, with CLK running: the sequencer's share is 0.23 uA at tt, its clock gate's own clock inverters (design notes item 24); the unit test finds no gated-clock edge with EN low or after READY (140 checks pass). Met within the logic's 0.3 uA share |
| R3 | Per-corner trim codes re-trim one die across temperature | the `make trim` record runs/trim.md | part built: the tt code is picked by a transistor two-tone over the 8 codes; the slow and fast processes carry the tt code, and their one-code-per-process search (with the model) is not built yet (pending) |
| R4 | A coarse trim step and a plateau bias cannot give 10 dB | trim step of bias_aux at every corner (3.2 to 4.5 mV from scratch runs of the bias cells at the five corners; no sign-off bench prints it yet); Maux biased on the flank (fit report); code-to-code IIP3 steps in runs/trim.md | step <= 5 mV met; transistor improvement 6.0 dB at tt (the stretch row is the model's, not built yet) |
| R5 | A one-unit replica cannot meet the mismatch budget | Mrep has Maux's 32 units (lna_core); the mismatch run of the model (iip3_mismatch, 24 samples) | part built: the replica is sized; the mismatch run needs the model bench (pending). Hand estimate: 1.07 mV sigma(Vth) per 128 x 0.15 um device, 1.5 mV between Mrep and Maux, offset sigma about 1.3 mV from a 30-sample run of the bias cells alone at tt (design notes, item 16) |
| R6 | A Q = 10 tank load gives about 50 dB and clips | ac.gain_db at ff_cold and ss_hot; agree's output level | gain 15.7 to 16.8 dB over the band and the five corners (ff_cold 15.8, ss_hot 16.6 at worst; at most 20 dB met); agree's fundamental at RFOUT -24.4 dBV (60 mV peak) per tone, about 0.12 V peak for the two, under 0.2 V. Met |
| R7 | Mmain near its own K3 null leaves the aux nothing to cancel | doc/fit-report.md (K3 of Mmain and Maux at each corner's own bias, `make fit`); model.improvement_db > 0 at every corner (model not built) | K3_main is compressive at all five corners but weakly at the cold ones (-15 and -12 mA/V^3 against -35 at tt): open, see design notes item 4 |
| R8 | Second-order products through the shared Ls remix into IM3 | agree.delta_db (needs the model, not built); the shared-Ls circuit's stall (design notes item 1) | Maux's source moved to VSS (modified DS) after the stall; the fit-versus-two-tone gap (design notes item 3) shows the remix that the model must carry. delta_db pending |
| R9 | Start-up can pass a circuit that would not start; a dead bias can pass the RF rows | startup.start_ns for the 10 ns ramp, the 100 us ramp with EN tied to VDD and EN toggled, and op_on from a zero-current nodeset; the planted fault startup_open; tests/test_dead_bias.py (the stab deck with EN held low gives no mu_min) | start_ns 114 to 241 ns over the five corners (limit 500 ns), op_on = 1 at each; the planted fault startup_open (both injection devices cut) leaves start_ns without a value, and the sign-off's faults check catches it; the dead-bias stab run gives no mu_min (imain below half its nominal) while the clean run gives one. Met |
| R10 | The two-tone benches' numerical floor and time | agree prints floor_dbc from a linear reference network on the same time steps; the run's time per bench (runs/signoff.md) | floor_dbc -196 dBc against an IM3 of -63 dBc, so the floor is far more than 20 dB below it. The floor cannot show the Newton error, so agree was run at several tolerances and steps: at reltol 1e-5 the IIP3 moved with the step (+1.69 / +1.45 / +0.29 dBm at 2 / 1 / 0.5 ps); at reltol 1e-6 and 1 ps it holds within 0.02 dB of reltol 1e-7, and the bench now uses that (design notes item 33). Time: the whole sign-off took 5 min 54 s on 8 cores (`make check`, 2026-12-21); agree 308 s within it (under the load of the other benches), wake about 2 min and ramp about 3 min a corner (runs/signoff.md). Met |
| S1 | With EN tied to VDD, READY can rise before the gain settles | ramp bench (project row ready_after_ramp): 100 us supply ramp, EN tied to VDD, sequencer as transistor-level cells, quasi-static gain against supply | ramp_ready_lag_ns +4816 ns (ff_hot) to +11378 ns (ss_cold) over the five corners, after POK gained a supply detector (design notes items 26 to 28); before it, -2825 ns at tt and -54775 ns at ss_cold. Fixed |
