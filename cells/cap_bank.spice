* cap_bank: 3-bit binary trim of the drain tank at dl (tf0 the LSB, 1:2:4 units).
* Code k = 4*tf2 + 2*tf1 + tf0 adds k units of capacitance from dl to vss, so the tank
* frequency falls with rising code. The default code is 3: three units down to code 0 and four up to
* code 7 reach +5% and -5% of the tank's frequency inside the 6.5% guards (rows bank_high and
* bank_low, the codes bench from the default code), which needs a unit step of 3.10 to 3.60% of the
* tank's capacitance at every corner.
*
* One unit is a MIM cap Cu from dl to a switch drain and an NMOS switch from that drain to
* vss. Bit k repeats the unit 2^k times (no m=, so every unit keeps its own mismatch draw and
* the on and off capacitances scale exactly 1:2:4). The drains of one bit are tied together
* and held at vdd through one rhigh pull-up while the switch is off, so the drain junction
* is reverse biased by vdd and the off residue Cu*Cd/(Cu+Cd) is as small as the kit allows.
* The gates of one bit are fed through an rhigh resistor so that the gates float at RF:
* the register-file line and its driver are isolated from dl.
*
* Sizing (IHP SG13G2; sg13_lv_nmos at l=0.13u, 2.5 um fingers: 10 um of width gives Ron
* about 65 ohm at typical and 90 ohm at slow_hot, Cd off about 5.7 fF with Vds=vdd):
* - Cu = 4.9 x 4.9 um cap_cmim, 36.8 fF at typical (the kit's card: 1.5 fF/um^2 and 0.04 fF/um
*   of edge), about 30 fF of step with its off residue, 3.4% of the tank's capacitance at the default
*   code (about 790 fF with no fixed capacitor; tank bench). With the tank mostly MOS and wiring
*   capacitance, the unit's share moves with the MIM's corner: the reach from code 3 reads +5.1 to
*   +6.4% over the corners (codes bench). 4.2 um units, sized for the tank of the 120 um cascode,
*   reached only +3.95/-2.96% on the wider cascode's tank.
* - W = 22 um (ng=8, 2.75 um fingers) a unit: Ron about 41 ohm at slow_hot against the
*   unit's 786 ohm reactance at 5.5 GHz, an on-branch Q near 19 from the switch alone (hand
*   figures), less with the unit's own route from its switch-side plate to its switch (budget
*   1 ohm, routes bench, route_bank_sw0..2); the three units on at the default code load dl with
*   about 6 kohm in parallel (tank bench). Effective off Cd about 9 fF (Cd/Cu near 0.24, gate
*   floating): off residue about 7 fF a unit.
* - Pull-up 200 kohm a bit, drawn as four rhigh 0.5 x 17 um segments in series: one long
*   resistor would put half its substrate capacitance (about 3 fF) on the drain, which
*   does not scale 1:2:4 and spoils the binary steps; segments leave about 1 fF there.
*   Current from vdd: 3.4 to 6.8 uA per bit that is on. Seen from dl through the unit caps
*   it is above 20 kohm parallel; its noise at dl is 0.2% of the tank's at 5.5 GHz.
* - Gate feed 20 kohm (rhigh 0.5 x 6.8 um) a bit: far above the gate's reactance at
*   5.5 GHz, so the gate floats at RF; charging time about 3 ns, irrelevant for static trim.
* - No fixed capacitor: the wide cascode's drain (about 400 fF) and dl's wiring load the tank past
*   what Ld's Q allows; Cfix (12.5 um, 236 fF), sized for the 120 um cascode, is gone.
* MIM orientation: the bottom plate (MINUS) of each unit is at dl, where its parasitic to
* substrate is a fixed capacitance, not at the switch drain, where it would add to the off
* residue.
* MIM total about 170 um^2 (seven units).

.subckt cap_bank dl tf0 tf1 tf2 vdd vss

* ---- bit 0: one unit ----
XC0a  d0 dl  cap_cmim w=4.9u l=4.9u
XM0a  d0 g0 vss vss sg13_lv_nmos w=22u l=0.13u ng=8
* pull-up: four segments in series (see above)
XRd0a d0 p0a vss rhigh w=0.5u l=17u
XRd0b p0a p0b vss rhigh w=0.5u l=17u
XRd0c p0b p0c vss rhigh w=0.5u l=17u
XRd0d p0c vdd vss rhigh w=0.5u l=17u
XRg0  tf0 g0 vss rhigh w=0.5u l=6.8u

* ---- bit 1: two units ----
XC1a  d1 dl  cap_cmim w=4.9u l=4.9u
XC1b  d1 dl  cap_cmim w=4.9u l=4.9u
XM1a  d1 g1 vss vss sg13_lv_nmos w=22u l=0.13u ng=8
XM1b  d1 g1 vss vss sg13_lv_nmos w=22u l=0.13u ng=8
XRd1a d1 p1a vss rhigh w=0.5u l=17u
XRd1b p1a p1b vss rhigh w=0.5u l=17u
XRd1c p1b p1c vss rhigh w=0.5u l=17u
XRd1d p1c vdd vss rhigh w=0.5u l=17u
XRg1  tf1 g1 vss rhigh w=0.5u l=6.8u

* ---- bit 2: four units ----
XC2a  d2 dl  cap_cmim w=4.9u l=4.9u
XC2b  d2 dl  cap_cmim w=4.9u l=4.9u
XC2c  d2 dl  cap_cmim w=4.9u l=4.9u
XC2d  d2 dl  cap_cmim w=4.9u l=4.9u
XM2a  d2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=8
XM2b  d2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=8
XM2c  d2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=8
XM2d  d2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=8
XRd2a d2 p2a vss rhigh w=0.5u l=17u
XRd2b p2a p2b vss rhigh w=0.5u l=17u
XRd2c p2b p2c vss rhigh w=0.5u l=17u
XRd2d p2c vdd vss rhigh w=0.5u l=17u
XRg2  tf2 g2 vss rhigh w=0.5u l=6.8u

* ---- fixed centring cap (see above) ----

.ends cap_bank
