* lna_stage: inductively degenerated common-source input device M1 and cascode M2.
* d1 (M1's drain) and s2 (M2's source) are brought out for the interstage inductor Li,
* which sits outside the drawn core; s1 is brought out for Ls.
* Ports: g1 s1 d1 s2 dl vcas vss
.subckt lna_stage g1 s1 d1 s2 dl vcas vss
* M1: 100 um in 25 fingers of 4 um at minimum length (its bias replica in bias_dac is 5 fingers).
* 3 mA gives 30 uA/um, near the minimum-NF current density of this device. With its Cgd's Miller
* share (|Z_d1| about 65 ohm with Li = 1 nH) and the drawn gate's wiring (g1 75 fF on the core
* extracted with resistance), that core matches with Lg 3.3 nH and Ls 0.7 nH (cells/wisla.spice;
* design notes, failure 26); Lg's loss is the largest noise share.
* Gate contacted at both ends of every finger in layout. Its fingers' poly, 0.31 ohm, which no
* extraction sees, is an explicit element in the top level (rg_m1_poly); the rest of the gate's
* path from Cin (columns, bars, contacts, about 0.5 ohm) is in the extraction with resistance.
XM1 d1 g1 s1 vss sg13_lv_nmos w=100u l=0.13u ng=25
* M2: cascode, 120 um in 30 fingers of 4 um (its copy in bias_dac is 6 fingers). Wider than M1 so
* that its Vgs is low and M1 keeps Vds >= 0.3 V at 1.08 V with vcas near the supply. The cascode
* node s2 (M2's source, its drain at AC ground) holds about 170 fF on the core extracted with
* resistance: 1 nH of Li resonates that near 12 GHz, not in band; Li = 1 nH is kept for the |Z_d1|
* bound (design notes, the interstage inductor; signoff/pending, interstage_at_band).
XM2 dl vcas s2 vss sg13_lv_nmos w=480u l=0.25u ng=120
.ends lna_stage
