* Two-tone reference through a memoryless cubic, y = a1 x + a3 x^3 (a1 = 10, a3 = -400/3),
* and through the linear part alone, z = a1 x (the floor reference).
* Each tone is 10 mV peak at x: -30 dBm available from a 50-ohm source into a matched
* 50-ohm input (x = E/2, P = x^2/(2*50)). Small-signal A_IIP3^2 = (4/3)|a1/a3| = 0.1 V^2,
* i.e. IIP3 = 0 dBm; exactly, per tone fund = a1 A + (9/4) a3 A^3 and IM3 = (3/4) a3 A^3.
* Tones at 2.4 and 3.0 GHz (IM3 at 1.8 and 3.6 GHz) so that one 600 MHz beat period,
* 1.6667 ns, holds whole periods of all four and the file stays small.
* Generates twotone_cubic.txt (committed): cd tests/cases/meas && ngspice -b twotone_cubic.cir
vt1 x  m 0 sin(0 10m 2.4e9)
vt2 m  0 0 sin(0 10m 3.0e9)
b1  y  0 v = 10*v(x) - 133.333333333333*v(x)*v(x)*v(x)
b2  z  0 v = 10*v(x)
* Newton stops at the default tolerances with ~1.4 uV left on v(y) (0.004 dB of IIP3).
* The cube is written as a product: in ngspice 45 B-sources x^3, x**3 and pow(x,3)
* return |x|^3 for x < 0 (pwr(x,3) keeps the sign).
.options reltol=1e-7 vntol=1e-12 abstol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 1.67n 0 2p
wrdata twotone_cubic.txt v(y) v(z)
.endc
.end
