* lna_stage: inductively degenerated common-source input device M1 and cascode M2.
* d1 (M1's drain) and s2 (M2's source) are brought out for the interstage inductor Li,
* which sits outside the drawn core; s1 is brought out for Ls.
* Ports: g1 s1 d1 s2 dl vcas vss
.subckt lna_stage g1 s1 d1 s2 dl vcas vss
* M1: 100 um in 25 fingers of 4 um at minimum length (its bias replica in bias_dac is 5 fingers). Its Cgs (about 80 fF) plus the Miller share
* of Cgd1 (about 42 fF, times 1 + gm1*Z_d1) puts the input capacitance near 145 fF, so the input
* network's Q is near 2 and Lg stays near 5.5 nH (its loss is the largest noise share).
* 3 mA gives 30 uA/um, near the minimum-NF current density of this device.
* Both-side gate contacts in layout (25 short fingers keep the gate resistance near 0.3 ohm).
XM1 d1 g1 s1 vss sg13_lv_nmos w=100u l=0.13u ng=25
* M2: cascode, 120 um in 30 fingers of 4 um (its copy in bias_dac is 6 fingers). Wider than M1 so that its Vgs is low and M1 keeps
* Vds >= 0.3 V at 1.08 V with vcas at the supply; its larger Cgs at s2 is what Li resonates.
XM2 dl vcas s2 vss sg13_lv_nmos w=120u l=0.13u ng=30
.ends lna_stage
