* A flat core extracted with resistance, written by hand for the block cuts' tests: every block of
* the model with one or two devices, each net split into sub-nodes NET__SUFFIX joined by wire
* resistors Rw, as Magic writes them. Known answers (tests/test_blocks.py):
*   M1's route on s1: 0.1 ohm to the branch, then 0.4 ohm to each finger's source, each finger
*     drawing half: 0.3 ohm; on d1 0.3 ohm; its gates sit on g1 itself (the hub of g1).
*   Cin's route on g1: 0.01 + (0.5 || (60 + 2500)) = 0.5099 ohm; Rb's: 2500 || 60.5 = 59.07 ohm.
*   Rw3 and Rw4 carry under 0.1% of Cin's current: they are Rb's, not Cin's.
*   Cw0 (d1 to s1 inside M1) and Cw1 (M1's drain to g1's branch, written to M1's port g1) come
*     with M1; Cw2 (d1's pin to M2's drain) and Cw3 (dl's pin to ground) are left at the model's
*     nodes (d1-dl 1 fF, dl 2 fF).
*   vdd (Cdd X16, a bank pull-up X17) comes whole with the buffer; for the bank it is a DC port.
.subckt wisla_core rfg s1 d1 s2 dl rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2
X0 d1__a_t0 g1 s1__a_t0 vss__v_t0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u
X1 s1__a_t1 g1 d1__a_t0 vss__v_t0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u
X2 g1__b_t1 rfg__c_t0 cap_cmim w=36.3u l=36.3u
X3 vb1 g1__b_t0 vss__v_t1 rhigh w=0.5u l=14u b=0
X4 dl__d_t0 vcas__f_t0 s2__e_t0 vss__v_t0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u
X5 dl__d_t1 vdd_rf__g_t0 vss__v_t1 rppd w=4u l=5u b=0
X6 dl__d_t2 vss__v_t1 cap_cmim w=15u l=15u
X7 xbank_d0 dl__d_t2 cap_cmim w=4.2u l=4.2u
X8 xbank_d0 tf0 vss vss sg13_lv_nmos w=2.75u l=0.13u
X9 vdd dl__d_t3 xbuf_so vss sg13_lv_nmos w=4u l=0.13u
X10 xbuf_so vbsf vss vss sg13_lv_nmos w=5u l=0.26u
X11 xbuf_so rfout__h_t0 cap_cmim w=30u l=30u
X12 vcas__f_t1 vss cap_cmim w=20u l=20u
X13 vdd_rf vss cap_cmim w=50u l=50u
X14 iref iref vss vss sg13_lv_nmos w=1u l=1u
X16 vdd__i_t0 vss cap_cmim w=36.3u l=36.3u
X17 vdd__i_t1 xbank_d0 vss rhigh w=0.5u l=17u b=0
Rw0 rfg rfg__c_t0 0.05
Rw1 g1 g1__b_n0 0.5
Rw2 g1__b_n0 g1__b_t1 0.01
Rw3 g1__b_n0 g1__b_t0 60
Rw4 g1 g1__b_t0 2500
Rw5 d1 d1__a_t0 0.3
Rw6 s1 s1__a_n0 0.1
Rw7 s1__a_n0 s1__a_t0 0.4
Rw8 s1__a_n0 s1__a_t1 0.4
Rw9 vss vss__v_t0 1
Rw10 vss vss__v_t1 0.5
Rw11 dl dl__d_n0 0.02
Rw12 dl__d_n0 dl__d_t0 0.3
Rw13 dl__d_n0 dl__d_t1 2
Rw14 dl__d_n0 dl__d_t2 0.1
Rw15 dl__d_n0 dl__d_t3 0.6
Rw16 s2 s2__e_t0 0.35
Rw17 vcas__f_t0 vcas__f_t1 0.8
Rw18 vdd_rf vdd_rf__g_t0 1.8
Rw19 rfout rfout__h_t0 0.4
Rw21 vdd vdd__i_t0 0.2
Rw22 vdd__i_t0 vdd__i_t1 5
Rfloat0 net_1_2 0 1e15
Cw0 d1__a_t0 s1__a_n0 10f
Cw1 d1__a_t0 g1__b_n0 4f
Cw2 d1 dl__d_t0 1f
Cw3 dl vss 2f
Cw4 net_1_2 dl__d_n0 1e-18
.ends wisla_core
