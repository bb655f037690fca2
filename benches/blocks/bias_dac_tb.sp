* bias_dac_tb: DC bench of bias_dac with the core it biases.
* bias_dac drives lna_stage's M1 (through Rb) and cascode M2 (Li and Ls by their DC resistance,
* ind_q10), the core's load at vdd_rf (a separate source at vdd, so its current is Icore)
* and the source follower's tail at vbsf with its drain held at 0.55 V.
* For each trim code 0..15 it prints Icore, the tail current, the block's own supply
* current (iref included), M1's Vds and the bias voltages; then, at code 8, the replica's diode
* loop's response to a 5 uA current step into the M2 copy's drain (d2r): vb1's overshoot over its
* step and its settling to 1% (the loop holds vb1 through the level shift XRLV, bypassed by XCLV).
* Corner: change the first .include to another header in build/hdr (`make headers` writes
* them from the limits' corners: typical, slow_hot,
* slow_cold, fast_cold). For mismatch, a copy of a header with mos_xx_mismatch,
* res_xxx_mismatch, cap_xxx_mismatch and .option seed=N.
.include ../../build/hdr/typical.spice
.include ../../cells/ind_q10.spice
.include ../../cells/bias_dac.spice
.include ../../cells/lna_stage.spice
Vdd vdd 0 {vdd}
Vrf vdd_rf 0 {vdd}
* SoC reference: 50 uA from vdd into iref, 1 Mohm in parallel
Iref vdd iref 50u
Rref vdd iref 1Meg
* trim pins through 1 kohm
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Rt0 t0 tb0 1k
Rt1 t1 tb1 1k
Rt2 t2 tb2 1k
Rt3 t3 tb3 1k
XB iref tb0 tb1 tb2 tb3 vb1 vbsf vcas vdd 0 bias_dac
* LNA core: M1 fed from vb1 through Rb, cascode M2 at vcas, load at vdd_rf
Rb vb1 g1 46k
XST g1 s1 d1 s2 dl vcas 0 lna_stage
XLs s1 0 ind_q10 l=0.7n
XLi d1 s2 ind_q10 l=1.55n
Vl vdd_rf dl 0
* source-follower tail, drain held at 0.55 V
XMT td vbsf 0 0 sg13_lv_nmos w=80u l=0.26u ng=16
Vtd td 0 0.55
* the loop's kick: 5 uA into the M2 copy's drain, at 100 ns of the transient (0 in the operating points)
Iinj 0 xb.d2r dc 0 pulse(0 5u 100n 1n 1n 10u 20u)
.control
set num_threads=1
op
let vv = v(vdd)
set vvs = "$&vv"
destroy all
* columns: code, Icore (mA), tail (mA), block supply (uA), M1 Vds, vb1, vbsf, vcas,
* Vsd of the replica feed (vdd - d2r), Vsd of the vbsf feed, PMOS diode gate, the M2 copy's Vds
* (d2r - s2r) and the level shift (d2r - vb1)
echo "code icore_mA itail_mA iblock_uA vds1 vb1 vbsf vcas vsd_rep vsd_sf vpd vds_m2c shift"
* each code: its bits (tb0 the LSB) on the trim pins, at vdd for a 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
let b0 = $vvs*($code - 2*floor($code/2))
let b1 = $vvs*(floor($code/2) - 2*floor($code/4))
let b2 = $vvs*(floor($code/4) - 2*floor($code/8))
let b3 = $vvs*(floor($code/8) - 2*floor($code/16))
alter Vt0 dc = $&b0
alter Vt1 dc = $&b1
alter Vt2 dc = $&b2
alter Vt3 dc = $&b3
op
let ic = -i(Vrf)*1e3
let it = -i(Vtd)*1e3
let ib = -i(Vdd)*1e6
let vds = v(d1)-v(s1)
let vsr = v(vdd)-v(xb.d2r)
let vdc = v(xb.d2r)-v(xb.s2r)
let sh = v(xb.d2r)-v(vb1)
let vsf = v(vdd)-v(xb.nsf)
echo "$code $&ic $&it $&ib $&vds $&v(vb1) $&v(vbsf) $&v(vcas) $&vsr $&vsf $&v(xb.pd) $&vdc $&sh"
destroy all
end
* the diode loop at code 8
alter Vt0 dc = 0
alter Vt1 dc = 0
alter Vt2 dc = 0
alter Vt3 dc = $vvs
tran 0.2n 1u
meas tran vb1_before find v(vb1) at=99n
meas tran vb1_end find v(vb1) at=1u
meas tran vb1_max max v(vb1) from=100n to=1u
meas tran d2r_before find v(xb.d2r) at=99n
meas tran d2r_end find v(xb.d2r) at=1u
meas tran d2r_max max v(xb.d2r) from=100n to=1u
let vb1_step_mv = (vb1_end - vb1_before)*1e3
let vb1_overshoot = (vb1_max - vb1_end)/(vb1_end - vb1_before)
let d2r_overshoot = (d2r_max - d2r_end)/(d2r_end - d2r_before)
let band = 0.01*abs(vb1_end - vb1_before)
meas tran vb1_settle when v(vb1)=vb1_end-band rise=last from=100n
let vb1_settle_ns = (vb1_settle - 100n)*1e9
echo "loop: vb1 step $&vb1_step_mv mV, overshoot $&vb1_overshoot, within 1% from $&vb1_settle_ns ns; d2r overshoot $&d2r_overshoot"
.endc
.end
