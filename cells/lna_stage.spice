* lna_stage: inductively degenerated common-source input device M1 and cascode M2.
* d1 (M1's drain) and s2 (M2's source) are brought out for the interstage inductor Li,
* which sits outside the drawn core; s1 is brought out for Ls.
* Ports: g1 s1 d1 s2 dl vcas vss
.subckt lna_stage g1 s1 d1 s2 dl vcas vss
* M1: 100 um in 25 fingers of 4 um at minimum length (its bias replica in bias_dac is 5 fingers).
* 3 mA gives 30 uA/um, near the minimum-NF current density of this device. With its Cgd's Miller
* share (Z_d1 about 55 ohm with Li = 1 nH) and the drawn gate's 27 fF, the extracted core matches
* with Lg 3.85 nH and Ls 0.6 nH (cells/wisla.spice); Lg's loss is the largest noise share.
* Gate contacted at both ends of every finger in layout; its resistance (2.5 ohm, mostly the gate
* bars and their vias) is an explicit element in the top level.
XM1 d1 g1 s1 vss sg13_lv_nmos w=100u l=0.13u ng=25
* M2: cascode, 120 um in 30 fingers of 4 um (its copy in bias_dac is 6 fingers). Wider than M1 so
* that its Vgs is low and M1 keeps Vds >= 0.3 V at 1.08 V with vcas near the supply. Its Cgs and
* M1's drain put about 98 fF on the cascode node (Li study): 1 nH of Li resonates that near 16 GHz,
* not in band; Li = 1 nH is kept for the |Z_d1| bound (design notes, the interstage inductor).
XM2 dl vcas s2 vss sg13_lv_nmos w=120u l=0.13u ng=30
.ends lna_stage
