* wisla: the LNA's top level. The drawn core plus what stays outside it: the four lumped
* inductors (each an ind_q10, Q of 10 at 5.5 GHz) and M1's gate resistance. The core's wiring
* comes with its extracted netlist; the wires from the core's edge to the inductors and pads
* are the integrator's and are not modelled here.
* Includes neither wisla_core nor ind_q10: a deck includes the core's netlist first, then this.
* Ports: rfin rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2
.subckt wisla rfin rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2
* Lg: series gate inductor; with Ls it resonates the input capacitance (about 150 fF) at 5.5 GHz.
XLg rfin rgm1 ind_q10 l=4.7n
* RgM1: M1's gate resistance, explicit because every NF and S figure uses the MOS form rfmode=0
* (no gate resistance in the device). 25 fingers of 4 um x 0.13 um contacted on both sides, at the
* kit RF card's 3 ohm/sq: 3*4/(12*0.13*25) = 0.31 ohm; plus 0.5 ohm estimated for contacts and vias.
RgM1 rgm1 rfg 0.81
* Ls: source degeneration; wT*Ls with the Miller share sets the real part of the input to 50 ohm.
XLs s1 vss ind_q10 l=0.5n
* Li: the interstage inductor from M1's drain to the cascode's source (the design's technique).
* 1.0 nH keeps |Z_d1| near 50 ohm in band (limit 80 ohm) and Re(Zin) positive to 20 GHz.
XLi d1 s2 ind_q10 l=1.0n
* Ld: the drain load, resonated by the drain capacitance and the bank at 5.5 GHz.
XLd dl vdd_rf ind_q10 l=1.0n
Xcore rfg s1 d1 s2 dl rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2 wisla_core
.ends wisla
