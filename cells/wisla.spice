* wisla: the LNA's top level. The drawn core plus what stays outside it: the four lumped
* inductors (each an ind_q10, Q of 10 at 5.5 GHz) and M1's gate resistance. The core's wiring
* comes with its extracted netlist; the wires from the core's edge to the inductors and pads
* are the integrator's and are not modelled here.
* Includes neither wisla_core nor ind_q10: a deck includes the core's netlist first, then this.
* Ports: rfin rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2
.subckt wisla rfin rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2
* Lg: series gate inductor; with Ls it resonates the input capacitance at 5.5 GHz. 3.85 nH and Ls
* 0.6 nH were centred on the extracted core (design notes, failure 12): S11 at most -13 dB from
* 5.25 to 5.75 GHz at the four corners in a sweep of both.
XLg rfin rgm1 ind_q10 l=3.85n
* RgM1: M1's gate resistance, explicit because every NF and S figure uses the MOS form rfmode=0
* (no gate resistance in the device) and the extraction is capacitance only. From the drawn gate
* (layout/wisla_core.py): 25 fingers of 4 um x 0.13 um contacted at both ends, 3 ohm/sq (the kit
* card's rshg), 3*4/(12*0.13)/25 = 0.31 ohm; 50 poly contacts of 15 ohm (the kit's extraction
* rules) in parallel, 0.30 ohm; two Metal1 gate bars 0.26 x 13.1 um fed from the device's left and
* tapped evenly by the fingers, 0.11 ohm/sq, (5.5 ohm)/3 each, 0.92 ohm for the pair; 12 Via1 cuts
* of 9 ohm in parallel, 0.75 ohm; the Metal2 strap and joins about 0.2 ohm. Sum 2.5 ohm.
RgM1 rgm1 rfg 2.5
* Ls: source degeneration; wT*Ls with the Miller share sets the real part of the input to 50 ohm.
XLs s1 vss ind_q10 l=0.6n
* Li: the interstage inductor from M1's drain to the cascode's source (the design's technique).
* 1.0 nH keeps |Z_d1| near 55 ohm in band (limit 80 ohm) and Re(Zin) positive to 20 GHz. It does
* not resonate the cascode node at the band (about 98 fF, 8.5 nH would): the Li study and its
* three attempts are in the design notes.
XLi d1 s2 ind_q10 l=1.0n
* Ld: the drain load, resonated by the drain capacitance and the bank at 5.5 GHz. 1.2 nH rather
* than 1.0 so that the bank is a larger share of the tank's capacitance (its reach on the S21
* peak from 420 to 600 MHz on the extracted core).
XLd dl vdd_rf ind_q10 l=1.2n
Xcore rfg s1 d1 s2 dl rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2 wisla_core
.ends wisla
