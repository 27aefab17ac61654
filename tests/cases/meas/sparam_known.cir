* Two-port reference: 50 ohm in series from port 1, then 100 ohm shunt at port 2,
* plus 1 pF across the shunt so the figures move with frequency.
* At low frequency S11 = 0.25, S21 = S12 = 0.5, S22 = 0, mu = 3.
* The two-run recipe of meas.s_matrix: 50-ohm sources of EMF 1 V at both ports, port 1
* driven in the first run and port 2 in the second (alter swaps the AC magnitudes).
* Generates sp_p1.txt and sp_p2.txt (committed): cd tests/cases/meas && ngspice -b sparam_known.cir
v1  e1 0 dc 0 ac 1
rs1 e1 p1 50
v2  e2 0 dc 0 ac 0
rs2 e2 p2 50
rser p1 p2 50
rsh  p2 0 100
csh  p2 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 5 1e8 1e10
wrdata sp_p1.txt v(p1) v(p2)
alter v1 ac = 0
alter v2 ac = 1
ac lin 5 1e8 1e10
wrdata sp_p2.txt v(p1) v(p2)
.endc
.end
