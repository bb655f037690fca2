* ind_q10: lumped inductor with a Q of 10 at 5.5 GHz.
* The series resistance is 2*pi*5.5 GHz*L/10 at every frequency, DC included, so the
* inductor's DC drop is counted in every bias point as well as its loss in every .ac/.noise.
* It models an inductor outside the drawn core, so it is a plain L and R (the kit has no
* inductor model); the R is noisy at the circuit temperature.
.subckt ind_q10 a b l=1n
L1 a m {l}
R1 m b {2*3.141592653589793*5.5e9*l/10}
.ends ind_q10
