* wisla_core: the drawn core. Every MOS device, resistor and capacitor of the LNA; the four
* inductors (Lg, Ls, Li, Ld) and M1's gate resistance stay outside, in the top level wisla.
* Ports: rfg s1 d1 s2 dl rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2
.subckt wisla_core rfg s1 d1 s2 dl rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2
* Cin: 2.0 pF input coupling MIM (36.3 um square). 14.5 ohm of reactance at 5.5 GHz, taken into Lg.
* Its top plate (first terminal) at g1, its bottom plate, with the plate's capacitance to the
* substrate, at rfg, where the 50 ohm source and Lg drive it.
XCin g1 rfg cap_cmim w=36.3u l=36.3u
* Rb: rhigh, 0.5 x 14 um, about 46 kohm. Its noise share of F - 1 goes as |Zsrc|^2/(Rs*Rb): 0.006
* at typical, about 0.012 at worst (ss_bcs_hot), on the core extracted with resistance
* (noise_shares bench), against the plan's 0.03; its body capacitance at g1 is under 1 fF.
XRb g1 vb1 vss rhigh w=0.5u l=14u
Xstage g1 s1 d1 s2 dl vcas vss lna_stage
Xbias iref tb0 tb1 tb2 tb3 vb1 vbsf vcas vdd vss bias_dac
Xbank dl tf0 tf1 tf2 vdd vss cap_bank
Xbuf dl rfout vbsf vdd vss sf_buffer
* Rsh: rppd, 4 x 14 um, about 0.9 kohm, across the load inductor: it sets the tank's Q with Ld's
* loss (about 370 ohm in parallel at 1.08 nH) and M2's output. With the resonant Li the tank needs
* its resistance for gain: 4 x 10 um gave S21 13.4 dB and NF 2.98 dB at slow_hot, 4 x 14 um 14.0 and
* 2.94 dB, 4 x 18 um 14.3 and 2.92 dB with |Z_d1| 74.5 ohm against 72.9 (bound 80; scratch copies
* of the extraction with the wider M2's fingers; design notes, the tank with the resonant Li).
XRsh dl vdd_rf vss rppd w=4u l=14u
* Local supply decoupling: 3.8 pF on vdd_rf (the tank's AC ground), 2.0 pF on vdd.
XCdrf vdd_rf vss cap_cmim w=50u l=50u
XCdd vdd vss cap_cmim w=36.3u l=36.3u
.ends wisla_core
