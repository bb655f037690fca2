* cap_bank: 3-bit binary trim of the drain tank at dl (tf0 the LSB, 1:2:4 units).
* Code k = 4*tf2 + 2*tf1 + tf0 adds k units of capacitance from dl to vss, so the tank
* frequency falls with rising code; with Ld = 1.26 nH the S21 peak of the whole circuit, on the core
* extracted with resistance, moves about 70 MHz a code at typical, and typical trims to code 2 or 3.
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
* - Cu = 4.2 x 4.2 um cap_cmim, 27.1 fF at typical (the kit's card: 1.5 fF/um^2 and 0.04 fF/um
*   of edge). 4.8 um units (35 fF) gave the trim a code to spare at each end but took the tank's
*   reach at code 0 to +7.6 to +8.5%, past the bank_high row's 6.5% (design notes, failure 12);
*   5.0 um also broke TM1.b over the switch row.
* - W = 22 um (ng=8, 2.75 um fingers) a unit: Ron about 41 ohm at slow_hot against the
*   unit's 1070 ohm reactance at 5.5 GHz, an on-branch Q near 26 from the switch alone (hand
*   figures); with the unit's own route from its switch-side plate to its switch, about 20 ohm at
*   typical wire figures (routes bench, route_bank_sw0; bits 1 and 2 read 10 and 5 ohm for two and
*   four units in parallel), about 61 ohm in all and a Q near 17; seven units on then load dl
*   with about 2.7 kohm in parallel. Effective off Cd about 9 fF (Cd/Cu near
*   0.33, gate floating): off residue about 7 fF a unit.
* - Pull-up 200 kohm a bit, drawn as four rhigh 0.5 x 17 um segments in series: one long
*   resistor would put half its substrate capacitance (about 3 fF) on the drain, which
*   does not scale 1:2:4 and spoils the binary steps; segments leave about 1 fF there.
*   Current from vdd: 3.4 to 6.8 uA per bit that is on. Seen from dl through the unit caps
*   it is above 20 kohm parallel; its noise at dl is 0.2% of the tank's at 5.5 GHz.
* - Gate feed 20 kohm (rhigh 0.5 x 6.8 um) a bit: far above the gate's reactance at
*   5.5 GHz, so the gate floats at RF; charging time about 3 ns, irrelevant for static trim.
* - Cfix = 12.5 x 12.5 um, 236 fF at typical: fixed MIM from dl to vss that sets the centre,
*   re-centred on the core extracted with resistance with Ld = 1.26 nH (design notes, failure 26;
*   15 um before, when the tank's wiring was lighter).
* MIM orientation: the bottom plate (MINUS) of each unit is at dl, where its parasitic to
* substrate is a fixed capacitance, not at the switch drain, where it would add to the off
* residue; the fixed cap has its bottom plate at vss.
* MIM total about 280 um^2 (units 123, fixed 156).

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
