* lna_stage: inductively degenerated common-source input device M1 and cascode M2.
* d1 (M1's drain) and s2 (M2's source) are brought out for the interstage inductor Li,
* which sits outside the drawn core; s1 is brought out for Ls.
* Ports: g1 s1 d1 s2 dl vcas vss
.subckt lna_stage g1 s1 d1 s2 dl vcas vss
* M1: 100 um in 25 fingers of 4 um at minimum length (its bias replica in bias_dac is 5 fingers).
* 3 mA gives 30 uA/um, near the minimum-NF current density of this device. With its Cgd's Miller
* share (|Z_d1| about 73 ohm with the resonant Li) and the drawn gate's wiring, the core matches with
* Lg 3.24 nH and Ls 0.7 nH (cells/wisla.spice); Lg's loss is the largest noise share.
* Gate contacted at both ends of every finger in layout. Its fingers' poly, 0.31 ohm, which no
* extraction sees, is an explicit element in the top level (rg_m1_poly); the rest of the gate's
* path from Cin (columns, bars, contacts, about 0.5 ohm) is in the extraction with resistance.
XM1 d1 g1 s1 vss sg13_lv_nmos w=100u l=0.13u ng=25
* M2: cascode, 480 um in 120 fingers of 4 um at 0.25 um (its copy in bias_dac is 24 fingers). Wide so
* that the cascode node s2 (M2's source, its drain at AC ground) holds about 530 fF (567 fF on the
* core extracted with R and C, typical), which Li of 1.55 nH resonates at the band (the technique;
* row interstage_at_band, the rf bench's s2_resonance_ghz). At 0.25 um, not the minimum 0.13: at 3 mA the drain's conductance falls from
* 3.4 to 2.6 mS (M2 alone, source grounded, typical), the tank's largest loss after Ld's, and the
* halo implant leaves Vgs no higher, so M1 keeps Vds near 0.47 V at 1.08 V and -40 C. 600 um at
* 0.13 um needed Li 1.79 nH and put |Z_d1| at 82 ohm; 720 um at 0.13 um left S21 at 12.4 dB at
* slow_hot (design notes, failures 36 and 37). Even finger count: the drain strips are
* shared between fingers, sources at both ends, which keeps M2's drain capacitance on the tank down.
XM2 dl vcas s2 vss sg13_lv_nmos w=480u l=0.25u ng=120
.ends lna_stage
