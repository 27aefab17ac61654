* Edge reference: a 0-to-1 V pulse with 10 ps ramps, rising from 1.000 ns and falling
* from 6.010 ns, so v(a) crosses 0.5 V at 1.005 ns (rising) and 6.015 ns (falling).
* Generates step.txt (committed): cd tests/cases/meas && ngspice -b step_known.cir
va a 0 pulse(0 1 1n 10p 10p 5n 20n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 10n 0 50p
wrdata step.txt v(a) v(b)
.endc
.end
