* cap_bank block bench: the drain tank at dl over the 8 trim codes.
* Tank: 1 nH with Q 10 at 5.5 GHz (ind_q10) and 100 ohm from dl to vdd_rf, plus 100 fF
* standing for the rest of the node (cascode drain, follower gate, wiring).
* A 1 A ac current into dl gives Z(dl): its peak (resonance) and |Z| at 5.5 GHz.
* A second bank, alone at node dlb (held at vdd by a 1 V ac source), gives the bank's own
* admittance at 5.5 GHz: parallel resistance 1/Re(Y) and capacitance Im(Y)/w.
* Trim pins are driven at 0 or vdd through 1 kohm; both banks share them (gates only, static).
* One line a code: RES code fpk_GHz zpk_ohm z55_ohm rp55_ohm cb55_fF ibank_uA.
* Corner: change the first .include line to another header in build/hdr (`make headers`).
.include ../../build/hdr/typical.spice
.include ../../cells/ind_q10.spice
.include ../../cells/cap_bank.spice
.param c0=0 c1=0 c2=0

Vdd   vdd   0 {vdd}
Vrf   vdd_rf 0 {vdd}
Vbk   vdd   vbk 0
Vt0 t0 0 {c0*vdd}
Vt1 t1 0 {c1*vdd}
Vt2 t2 0 {c2*vdd}
Rt0 t0 tf0 1k
Rt1 t1 tf1 1k
Rt2 t2 tf2 1k

* tank under test
XL    dl vdd_rf ind_q10 l=1n
Rsh   dl vdd_rf 100
Cx    dl 0 100f
Iac   0 dl dc 0 ac 1
XB    dl tf0 tf1 tf2 vbk 0 cap_bank

* bank alone
Vy    dlb 0 dc {vdd} ac 1
XB2   dlb tf0 tf1 tf2 vdd 0 cap_bank

.control
set num_threads=1
echo "code fpk_GHz zpk_ohm z55_ohm rp55_ohm cb55_fF ibank_uA"
let k = 0
while k < 8
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4)
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  reset
  op
  let ib = i(vbk)*1e6
  set ibv = "$&ib"
  ac lin 2001 4.5e9 6.5e9
  meas ac zpk max vm(dl)
  meas ac fpk max_at vm(dl)
  meas ac z55 find vm(dl) at=5.5e9
  let gy = real(-i(vy))
  let by = imag(-i(vy))
  meas ac gre find gy at=5.5e9
  meas ac bim find by at=5.5e9
  let fg = fpk/1e9
  let rp = 1/gre
  let cb = bim/(2*pi*5.5e9)*1e15
  echo "RES $&k $&fg $&zpk $&z55 $&rp $&cb $ibv"
  let k = k + 1
end
.endc
.end
