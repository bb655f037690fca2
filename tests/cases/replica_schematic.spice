* Test input for benches/dc.py's replica_fingers: the schematic's form (subcircuits as signoff
* writes them). The M2 copy's fingers XM2R1 and XM2R2 (d2r, vcas, s2r), their PMOS feed XPR1 and
* XPR2 into d2r, and devices that must not be taken: the core's M2 (gate vcas, source s2), an NMOS
* on s2r with another gate, the vbsf feed (gate pd, drain nsf).
.subckt lna_stage g1 s1 d1 s2 dl vcas vss
XM1 d1 g1 s1 vss sg13_lv_nmos w=100u l=0.13u ng=25
XM2 dl vcas s2 vss sg13_lv_nmos w=600u l=0.13u ng=150
.ends lna_stage
.subckt bias_dac iref vb1 vcas vdd vss
XPD1 pd pd vdd vdd sg13_lv_pmos w=36u l=4u ng=8
XPR1 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR2 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPS1 nsf pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XM2R1 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.13u
XM2R2 d2r vcas
+ s2r vss sg13_lv_nmos w=4u l=0.13u
XRLI s2r d1r vss rppd w=10.8u l=0.5u
XDECOY s2r vb1 vss vss sg13_lv_nmos w=4u l=0.13u
XM1R1 d1r vb1 s1r vss sg13_lv_nmos w=4u l=0.13u
XRLV d2r vb1 vss rppd w=0.5u l=27u
.ends bias_dac
.subckt wisla_core rfg s1 d1 s2 dl vdd vss iref
XRb g1 vb1 vss rhigh w=0.5u l=14u
Xstage g1 s1 d1 s2 dl vcas vss lna_stage
Xbias iref vb1 vcas vdd vss bias_dac
.ends wisla_core
