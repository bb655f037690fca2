* Test input for benches/dc.py's replica_fingers: the flat extraction's form (devices renumbered,
* nets split into Magic's sub-nodes NET__SUFFIX, drain and source of a finger in either order).
* The M2 copy's fingers are X3 (drain first) and X5 (source first); the feed's are X1 and X7; X2
* is a finger of the core's M2, X4 a finger of the vbsf feed, X6 a finger of M1's copy.
.subckt wisla_core rfg s1 d1 s2 dl vdd vss iref
X1 xbias_d2r__a_17_12t0 xbias_pd__a_18_86t3 vdd__label2xt4 vdd__label2xt4 sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=4u pre_layout=0
X2 s2__label1xt12 vcas__a_1736_14526t2 dl__label6xt4 vss__label7xt202 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 xbias_d2r__a_17_12t1 vcas__a_1736_14526t9 xbias_s2r__a_175_121t1 vss__label7xt179 sg13_lv_nmos ad=0.76p pd=4.38u
+ as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X4 xbias_nsf__a_9_9t0 xbias_pd__a_18_86t3 vdd__label2xt4 vdd__label2xt4 sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=4u pre_layout=0
X5 xbias_s2r__a_175_121t3 vcas__a_1736_14526t9 xbias_d2r__a_17_12t2 vss__label7xt176 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X6 xbias_d1r__a_1t0 vb1__a_1736_12186t80 xbias_s1r__a_2t0 vss__label7xt1 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X7 vdd__label2xt5 xbias_pd__a_18_86t4 xbias_d2r__a_17_12t0 vdd__label2xt5 sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=4u pre_layout=0
X8 xbias_d2r__a_17_12t3 vb1__a_1736_12186t80 vss rppd w=0.5u l=27u
Rw0 xbias_d2r__a_17_12t0 xbias_d2r__a_17_12t1 0.53
Rw1 xbias_d2r__a_17_12t1 xbias_d2r__a_17_12t2 0.27
C0 vcas__a_1736_14526t2 vss 1.2f
.ends wisla_core
