* wisla: the LNA's top level. The drawn core plus what stays outside it: the four lumped
* inductors (each an ind_q10, Q of 10 at 5.5 GHz) and M1's gate resistance. The core's wiring
* comes with its extracted netlist; the wires from the core's edge to the inductors and pads
* are the integrator's and are not modelled here.
* Includes neither wisla_core nor ind_q10: a deck includes the core's netlist first, then this.
* Ports: rfin rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2
.subckt wisla rfin rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2 rg_m1=0.83 rg_m1_poly=0.31
* Lg: series gate inductor; with Ls it resonates the input capacitance at 5.5 GHz. 3.24 nH and Ls
* 0.7 nH were centred with the resonant Li: for each Ls of a short list the Lg that gives the least
* worst S11 from 5.25 to 5.75 GHz follows from one simulation of the impedance after Lg (Lg is in
* series and carries no DC); Ls 0.7 nH (0.45 Li, over the 0.35 Li that keeps Re(Zin) positive)
* trades S11 against the gain that more Ls costs.
XLg rfin rgm1 ind_q10 l=3.24n
* RgM1: M1's gate resistance, explicit because every NF and S figure uses the MOS form rfmode=0
* (no gate resistance in the device). From the drawn gate (layout/wisla_core.py): 25 fingers of
* 4 x 0.13 um contacted at both ends, 3 ohm/sq (the kit card's rshg), 3*4/(12*0.13)/25 = 0.31 ohm
* (rg_m1_poly), which no extraction sees: Magic's devices end at the gate's edge and its rules give
* poly no resistance. The rest of the path from Cin's plate to the fingers (two gate columns with via
* arrays, 0.64 um Metal1 bars on both finger ends, 100 poly contacts) reads 0.52 ohm on the
* extraction with resistance (the routes bench, route g1). So a deck on the capacitance-only
* extraction sets rg_m1 = 0.83 ohm (the default), and one on the extraction with resistance, which
* carries those 0.52 ohm itself, sets rg_m1 = rg_m1_poly (benches/fixture.py, gate_resistance).
RgM1 rgm1 rfg {rg_m1}
* Ls: source degeneration; wT*Ls with the Miller share sets the real part of the input to 50 ohm.
XLs s1 vss ind_q10 l=0.7n
* Li: the interstage inductor from M1's drain to the cascode's source (the design's technique). It
* resonates the cascode node s2 (567 fF at typical with M2's drain at AC ground, M2 480 um; core
* extracted with R and C) at the band: 1.55 nH puts the resonance at 5.34 to 5.48 GHz over the five
* corners and 5.26 to 5.56 GHz at the crossings run (rf bench, s2_resonance_ghz; row
* interstage_at_band, 5.2 to 5.8 GHz), |Z_d1| at most 75 ohm (bound 80), Re(Zin) positive to 20 GHz.
* M2's source conductance (about 39 mS) loads the node to a Q near 0.5, so the resonance is broad:
* it passes 0.92 of M1's drain current into M2 at 5.5 GHz against 0.69 with Li shorted (design
* review, Y2).
* A Li that resonated d1's capacitance instead (2.73 nH) would put |Z_d1| over the bound (104
* against 80 ohm at typical) and cost 0.66 dB of NF there (design notes, the Li study: res_d1).
XLi d1 s2 ind_q10 l=1.55n
* Ld: the drain load, resonated by the tank at dl (M2's drain 268, the bank with Cfix at tf = 3 228,
* dl's wiring 211, Msf's gate 77 fF at typical: 792 fF; tank bench). 1.08 nH sets the tank at the
* default code to 5.42 GHz at typical (codes bench), so that typical trims to tf = 2 and the slow
* corners to tf = 1: 1.04 nH centred typical at tf = 3 but read NF 3.02 dB at slow_hot (rf bench,
* design notes, failure 39). Its loss (377 ohm in parallel) is the tank's largest.
XLd dl vdd_rf ind_q10 l=1.08n
Xcore rfg s1 d1 s2 dl rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2 wisla_core
.ends wisla
