* Noise-figure reference: a 50-ohm source into a 100-ohm shunt termination and a
* noiseless ideal gain of 10 (VCVS). Only the two resistors are noisy, so
*   F = 1 + (Rs/Rt) * (T/290) = 1 + 0.5*T/290
* (27 C: 1.8113 dB; 85 C: 2.0884 dB).
* Generates nf_27.txt and nf_85.txt (committed): cd tests/cases/meas && ngspice -b nf_known.cir
* .noise needs the default sparse solver: ngspice 45 refuses .noise under 'option KLU'.
vs   src 0 dc 0 ac 1
xsrc src in rsource
rt   in 0 100
e1   out 0 in 0 10
.subckt rsource a b
r1 a b 50
.ends
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp=27
noise v(out) vs lin 3 2.40e9 2.48e9 1
* the last argument (1) asks for per-device contributions; .noise leaves the
* integrated plot current, so select the spectra (noise1) before writing
setplot noise1
wrdata nf_27.txt onoise_spectrum inoise_spectrum onoise_r.xsrc.r1 onoise_rt
option temp=85
noise v(out) vs lin 3 2.40e9 2.48e9 1
* each .noise makes two plots (spectra, then integrated): the second run's spectra are noise3
setplot noise3
wrdata nf_85.txt onoise_spectrum inoise_spectrum onoise_r.xsrc.r1 onoise_rt
.endc
.end
