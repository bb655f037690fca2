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
* - Cu = 4.75 x 4.75 um cap_cmim, 34.6 fF at typical (the kit's card: 1.5 fF/um^2 and 0.04 fF/um
*   of edge), about 28 fF of step with its off residue, near 3.4% of the tank's capacitance at the
*   default code. The reach follows the unit's share of the tank, and the MIM's corner (+-10%, the
*   kit's cap_wcs and cap_bcs) moves the unit while the MOS and wiring share of the tank moves
*   another way: with no fixed MIM the reach from code 3 spread 1.32 times over the corners and
*   crossings (+4.63% at ss_bcs_hot to +6.12% at fast MOS, worst-case passives, -40 C, units of 4.3
*   um), wider than the 5 to 6.5% window allows (1.30). Cfix below puts MIM into the tank so that it
*   tracks the units better: 1.28 times with 8 um, 1.26 with 10 um, at the cost of a smaller Ld.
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
* - Cfix = 8 x 8 um, 97 fF at typical: fixed MIM from dl to vss. It is not for centring (Ld is) but
*   for the reach's spread: about 30% of the tank is then MIM (units and Cfix). On scratch copies of
*   the extraction with the wider cascode's fingers the reach from code 3 read +5.01 to +6.47% and
*   -5.01 to -6.25%; on the drawn core, whose dl wiring is 211 fF, it reads +4.26 to +5.50% and
*   -4.08 to -5.18% over the corners and crossings (codes bench), short of 5% (design notes,
*   failure 40: the spread follows the MIM's corner; rows bank_high and bank_low unmet).
* MIM orientation: the bottom plate (MINUS) of each unit is at dl, where its parasitic to
* substrate is a fixed capacitance, not at the switch drain, where it would add to the off
* residue; the fixed cap has its bottom plate at vss.
* MIM total about 222 um^2 (seven units 158, fixed 64).

.subckt cap_bank dl tf0 tf1 tf2 vdd vss

* ---- bit 0: one unit ----
XC0a  d0 dl  cap_cmim w=4.75u l=4.75u
XM0a  d0 g0 vss vss sg13_lv_nmos w=22u l=0.13u ng=8
* pull-up: four segments in series (see above)
XRd0a d0 p0a vss rhigh w=0.5u l=17u
XRd0b p0a p0b vss rhigh w=0.5u l=17u
XRd0c p0b p0c vss rhigh w=0.5u l=17u
XRd0d p0c vdd vss rhigh w=0.5u l=17u
XRg0  tf0 g0 vss rhigh w=0.5u l=6.8u

* ---- bit 1: two units ----
XC1a  d1 dl  cap_cmim w=4.75u l=4.75u
XC1b  d1 dl  cap_cmim w=4.75u l=4.75u
XM1a  d1 g1 vss vss sg13_lv_nmos w=22u l=0.13u ng=8
XM1b  d1 g1 vss vss sg13_lv_nmos w=22u l=0.13u ng=8
XRd1a d1 p1a vss rhigh w=0.5u l=17u
XRd1b p1a p1b vss rhigh w=0.5u l=17u
XRd1c p1b p1c vss rhigh w=0.5u l=17u
XRd1d p1c vdd vss rhigh w=0.5u l=17u
XRg1  tf1 g1 vss rhigh w=0.5u l=6.8u

* ---- bit 2: four units ----
XC2a  d2 dl  cap_cmim w=4.75u l=4.75u
XC2b  d2 dl  cap_cmim w=4.75u l=4.75u
XC2c  d2 dl  cap_cmim w=4.75u l=4.75u
XC2d  d2 dl  cap_cmim w=4.75u l=4.75u
XM2a  d2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=8
XM2b  d2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=8
XM2c  d2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=8
XM2d  d2 g2 vss vss sg13_lv_nmos w=22u l=0.13u ng=8
XRd2a d2 p2a vss rhigh w=0.5u l=17u
XRd2b p2a p2b vss rhigh w=0.5u l=17u
XRd2c p2b p2c vss rhigh w=0.5u l=17u
XRd2d p2c vdd vss rhigh w=0.5u l=17u
XRg2  tf2 g2 vss rhigh w=0.5u l=6.8u

* ---- fixed MIM share of the tank (see above) ----
XCfix dl vss cap_cmim w=8u l=8u

* ---- fixed centring cap (see above) ----

.ends cap_bank
