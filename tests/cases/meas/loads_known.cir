* Reflection and gain reference, one 1 V source (EMF, node src):
*   port a: 50 ohm source into 50 ohm   -> S11 = 0 (clipped floor)
*   port b: 50 ohm source into 100 ohm  -> S11 = 1/3, 20log10(1/3) = -9.5424 dB
*   node c: 1 kohm / 1 pF low-pass from src -> |H| = 1/sqrt(1+(2 pi f RC)^2), least at the top
* Generates loads.txt (committed): cd tests/cases/meas && ngspice -b loads_known.cir
vs  src 0 dc 0 ac 1
ra1 src a 50
ra2 a 0 50
rb1 src b 50
rb2 b 0 100
rc1 src c 1k
cc1 c 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 6 2.3e9 2.6e9
wrdata loads.txt v(src) v(a) v(b) v(c)
.endc
.end
