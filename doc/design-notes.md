# Wisla: design notes

Each design failure met while building the LNA, with its cause and its fix, and the recorded runs
that the plan asks for, simulated in ngspice 45 on the IHP SG13G2 kit's models (MOS form rfmode=0,
M1's gate resistance an explicit element). Each figure names its run and its source: the schematic
(the cells as written), the core extracted with capacitance only ("C only": every sign-off bench
simulated it from the first drawn core until note 24, and signoff/wisla.toml's benches still do),
or the core extracted with resistance and capacitance ("R and C": the second configuration's rf
bench and signoff/wisla_core.toml's benches from note 24 on, and every bench of signoff/wisla.toml,
each corner at its own wire scale, from note 29 on). Where a figure of an older note says
"extracted" alone, it is C only. Failures 1 to 8 are from the first cut, on the schematic, with the
sizes of that time.

## Failures, causes and fixes

**1. The interstage inductor drove the input resistance negative (S11 above 0 dB).**
Run: a scratch chain deck (M1 64 um, M2 64 um, Ls 0.1 nH, ideal tail), `.ac` at typical.
With Li = 1.2 nH, Re(Zin) at rfg fell to -3 ohm at 5.5 GHz and S11 read +0.5 dB; with 2 nH, S11
read +7.5 dB and |Z_d1| was 85 ohm. Cause: Li in series with M2's 1/gm2 makes M1's drain load
inductive (Z_d1 about 44 + j40 ohm at 1.2 nH), and Cgd1 (28 fF at 64 um, measured by driving the
drain with the gate at AC ground) feeds back a conductance of about -w*Cgd1*gm1*Im(Z_d1) into the
gate: the review's finding R1. Fix: Li = 1.0 nH, which keeps |Z_d1| near 50 ohm (the plan's bound is
80 ohm), and Ls raised to 0.5 nH so that wT*Ls supplies the real part that the Miller share takes
away. The rf bench prints the worst |Z_d1| and the least Re(Zin) into the core to 20 GHz at five
code pairs (rows zd1 and rezin of the project's own).

**2. First-cut gain of 10.8 dB against the 15 dB target.**
Run: the same scratch chain with M1 96 um. Cause: the 40 um source follower gave a gain of 0.52
into 50 ohm against the body effect, and Rsh of 100 ohm held the tank at about 75 ohm. Fix: Msf
96 um (gain 0.59), Rsh 150 ohm (kit rppd 4 x 2 um). S21 now 13.1 dB at typical (rf bench); the
rest of the gap to the plan's 15 dB is open and not a limit (the row is 11 dB).

**3. The input match sat at 5.1 GHz once the blocks were put together (S11 -7.3 dB in band).**
Run: `signoff sim signoff/wisla.toml rf --corner typical`, first whole-circuit run. Cause: the
input capacitance of the assembled stage (M1 100 um with its Miller share at Li = 1 nH) is smaller
than the scratch chain's, so Lg = 5.5 nH tuned low; Zin at 5.5 GHz read 40 + j27.5 ohm. Fix: Lg
4.7 nH, Ls 0.5 nH: S11 -13.6 dB worst from 5.25 to 5.75 GHz at typical.

**4. The drain tank sat at 5.33 GHz on the whole circuit; the trim ran out at tf = 0.**
Run: codes and rf benches at typical. Cause: the bank's fixed capacitor was centred on its own
block bench with 100 fF at dl; the whole circuit adds more (M2's drain, Msf's 96 um gate, wiring),
and the S21 peak (217 MHz low after trim, at tf = 0) follows the tank. Fix: the fixed MIM from
20.2 um to 18.2 um square (615 to 500 fF): the untrimmed peak is 20 MHz from 5.5 GHz at typical and
the trim picks tf = 4.

**5. The core current fell 4.2% below target at slow_cold after trim (one seed of 30).**
Run: `signoff sim signoff/wisla.toml dc --corner slow_cold` (30 fixed seeds). Cause, from a
diagnostic deck that moved supply and temperature one at a time at the ss corner: between the
trim condition (27 C, 1.2 V) and -40 C, 1.08 V, the PMOS mirror's replica branch loses Vsd (0.51 to
0.36 V against the diode's fixed 0.56 V), which cost -1.3%; the DAC lost -0.7% and the replica
ratio -0.85%. With the trim's own quantisation (half a step, 1.33%) and mismatch, one sample read
-4.22%. Fix (attempt 1): the mirror's length from 2 to 4 um, which halves its share (-0.8%): the
worst of 30 seeds at slow_cold is now -3.5%. The margin is thin; the rest of the drift is the
replica ratio and the DAC, which later work can take down.

**6. The bank's steps did not scale 1:2:4 (block bench).** Run: the bank's block bench
(benches/blocks/cap_bank_tb.sp). Cause: one long rhigh pull-up per bit put about 3 fF of its body
capacitance on the switch drain, the same for every bit, so the bits read 23.1, 24.0 and 24.5 fF
per unit and the 3-to-4 step came out 17% large. Fix: each pull-up as four 0.5 x 17 um segments:
steps now within 4%.

**7. The DAC's gain moved -2% to +12% over corners (block bench).** Run: the bias block bench
(benches/blocks/bias_dac_tb.sp). Cause: the DAC units' Vds followed the PMOS diode and so vdd.
Fix: a low-voltage cascode on the reference and DAC units (every unit at about 0.2 V of Vds): the
DAC's gain now moves +0.3% to +1.2% over the four corners.

**8. Bench failures, not circuit failures.** ngspice's notes ("Starting dynamic gmin stepping")
interleaved with the values that a control loop echoed into its log, so a trim read one code as
missing: values now go to a file of their own (benches/fixture.py, `record`). After `reset`,
ngspice numbers noise plots from noise2, so `setplot noise1` failed: the rf bench now takes the
plot before the integrated one (`setplot previous`) and checks its name.

**9. The core current followed the supply: the bias replica did not see M1's Vds (review T1).**
Run: a diagnostic deck of the whole circuit (schematic, tb = 8) reading the core current at the
trim condition (27 C, 1.2 V) and at the corner's own temperature and supply. Cause: vcas was vdd
through an RC, so M1's Vds moved with the supply (0.349, 0.458, 0.567 V at 1.08, 1.2, 1.32 V, slow
MOS, -40 C), while the replica's copy of M2 had its drain at vb1 and sat in triode at high supply;
the replica's M1 copy kept its own Vds. Three attempts:
- Attempt 1, vcas from a stack (a copy of M2 on a 13.7 kohm rppd, fed by two PMOS mirror units):
  drift -1.9% at slow MOS, -40 C, 1.08 V, but the stack needs about 1.33 V, its feed was in triode
  at every supply of the range (vcas still moved 0.8 V per volt), M1's Vds fell to 0.29 to 0.30 V
  at slow MOS, -40 C, 1.08 V (the project's row wants 0.3 V), and fast MOS at 85 C and 1.32 V
  drifted +5.3% (a fresh reader's review, B1 to B4 of the review table).
- Attempt 2, vcas from a shunt on a 5 kohm feed whose gate sits 4 uA x 140 kohm (rhigh) below
  vcr: +2.7% at fast MOS, worst-case passives, 85 C, 1.32 V, but rhigh's +-25% spread and
  -2300 ppm/K put M1's Vds at 0.234 V with slow MOS and best-case resistors at 85 C (review K1).
- Attempt 3, the design now (bias_dac, "vcas"): the same shunt with its level shift a
  diode-connected NMOS (0.5/3 um at 4 uA), so that vcr is two NMOS gate voltages and follows the
  threshold as vb1 and M2's Vgs do; the shunt turns off below its level, so at 1.08 V vcr sits
  20 mV under vdd. Same deck: drift -1.96% (slow, -40 C, 1.08 V), -0.5% (slow, 85 C, 1.08 V), 0.0%
  (fast, -40 C, 1.32 V), +3.1% (fast MOS with worst-case passives, 85 C, 1.32 V; about +7.8% for
  the first cut); M1's Vds 0.33 V at slow, -40 C, 1.08 V and 0.37 V at slow MOS with best-case
  resistors at 85 C.
What is left is not vcas (the reader found that 20 mV on vcas moves the current by at most 0.4%):
the replica's feed current itself falls 1.1% from 1.2 to 1.08 V at 27 C (PMOS mirror and DAC);
a cascoded PMOS mirror is the next step if more margin is wanted. On the extracted core the worst
of 30 seeds after trim is -3.08% at slow_cold (dc bench; the first cut's was -3.5% on the
schematic), against the review's target of 3% and the row's 4%. The replica's M1 copy now also
sees Ls's DC drop (10.5 ohm in its source, 5 x Ls's 2.07 ohm).

**10. The DAC reached -17.5% and +17.2%, not +-20% (review T2).** Run: codes bench at the four
corners. Cause: the core current follows the DAC current a little less than 1:1 through the
replica, and the DAC's span was exactly +-20% of its middle. Fix: the fixed share from 30 to 27
units (code 0 is 0.78x, code 15 1.22x of mid-scale), the PMOS diode re-centred (38.4 um units):
codes bench, schematic, -20.8 to -21.2% and +20.5 to +20.8% over the four corners; rows dac_low and
dac_high now hold at least 20% each way.

**11. S21 rested on the rppd shunt (review T3).** Run: rf bench at the crossings (schematic, first
cut): 11.16 dB with slow MOS and best-case passives at 85 C, 1.08 V. Cause: Rsh of 150 ohm set most
of the tank's parallel resistance, so its +-10% corner moved S21 directly, and the gain sat 2 dB
above the row. Fix: Rsh 250 ohm (rppd 4 x 3.5 um): the tank's R is now 145 ohm at typical (Ld's own
loss in parallel), S21 15.4 dB typical on the schematic, 13.4 dB at that crossing; IIP3 -8.7 dBm at
typical (iip3 bench, schematic).

**12. Extraction moved the match and the tank: S11 -6.1 dB and the trim at tf = 0.** Run: rf bench
at typical on the first extracted core. Cause: the drawn core adds 27 fF at g1 (12.9 to vss), 35 fF
at rfg, 59 fF at dl (M2's drain strips against s2, the bank's wiring), 54 fF at rfout; the input
then tuned low and the tank sat 4% low (5.49 GHz against 5.71 on the schematic), and the bank's
reach shrank to +5.3 / -3.9%. Fix, centred on the extracted core with a scratch sweep of Lg and Ls
and of the bank: Lg 4.7 to 3.85 nH, Ls 0.5 to 0.6 nH (S11 at most -13 dB in band at the four
corners); Ld 1.0 to 1.2 nH, so that the same bank is a larger share of the tank; Cfix 18.2 to
15 um. The bank's unit first went to 4.8 um (5.0 um broke TopMetal1 spacing over the switch row),
which gave the trim a code of margin at each end but took the tank's reach to +7.6 to +8.5% at
code 0, past the bank_high row's 6.5%; the unit is 4.2 um, which keeps the tank within +5.3 to
+5.8 / -3.8 to -4.2% (codes bench) and the trim at codes 1 to 6, with no code to spare (see the
crossings).

**13. One Via1 cut in series with M1's whole gate.** Run: reading the layout script against the
kit's extraction rules (Via1 9 ohm, poly contact 15 ohm, Metal1 110 mohm/sq). Cause: the gate's
two Metal1 bars met the Metal2 route through a single cut at the device's left, 9 ohm against the
0.81 ohm that the top level carried for the gate. Fix: a column of Via1 cuts under a Metal2 strap
where the bars meet, and RgM1 recomputed from the drawn gate: fingers 0.31, contacts 0.30, bars
0.92, cuts 0.75, straps about 0.2: 2.5 ohm (cells/wisla.spice). The bars are now the largest part;
a Metal2 strap along them would take most of it away.

**14. The noise-share bench found no Rb on the extracted core.** Run: noise_shares at typical on the
extracted core. Cause: extraction renumbers devices (X0, X1, ...), so the bench's groups by
instance path matched nothing and its check for a silent Rb fired. Fix: on an extracted core each
device's block is read from its nets (wisla.noise.extracted_groups, with tests); a first version
took a finger with drain and source swapped for another device, which moved half of M1's share to
"core" and half of M2's to the bias; fingers are now matched with drain and source as a pair.

**15. The rule bench read only the GDS, which signoff refuses.** Run: signoff run
signoff/wisla_core.toml. Cause: signoff voids a command bench that never reads $SIGNOFF_NETLIST,
since its figures might not be of the circuit judged. Fix, a real check rather than a formality:
the bench counts the NMOS gate fingers on the GDS and the NMOS devices of the extracted netlist and
fails unless they are equal (275 each), so the GDS measured is the one the other benches simulate.

**16. Layout slips found while drawing the core** (each caught by the kit's DRC or LVS on the way,
fixed in layout/wisla_core.py): rfout shorted to vdd_rf by a MIM tap placed outside its own plate;
vdd shorted to vb1 by a rail's via stack reaching into the row below (rows now 2.7 um apart); the
buffer and bank-switch rows tied to vss only through the substrate; contacts 15 nm outside the
gate's Metal1 bar on the end fingers (caught only by the kit's second rule deck, which signoff also
runs); Via1 spacing beside rail stacks; an off-grid Via1 on a 4.165 um finger; d1 to s1 39.8 fF and
dl to s2 58.9 fF from source and drain Metal2 running side by side over the channel, now 13.0 and
15.4 fF with each strip's vias only on its own track's side.

**17. The wide-metal space measurement hid violations.** Run: tests/test_rules.py. Cause: KLayout's
separation check shields by default, so two wide lines side by side and a notch in one shape were
not measured. Fix: shielding off. The kit's own deck has the same blind spot (two 2 um Metal2 lines
at 0.22 um passed it) and checks LU.b shape by shape rather than every part of an area; the
project's rule bench measures both as the specification words them.

**18. The Li study's match search wandered.** Run: make li-study. Cause: a two-dimensional search of
Lg and Ls used its whole budget of 60 simulations without settling, because the worst S11 in band
has a kink along its valley, so neighbouring Li points jumped (1.0 and 1.16 nH gave S21 15.1 and
13.5 dB) and one point at slow_hot read a negative Re(Zin) from a poor match, not from the circuit.
Fix: Lg is found exactly from one simulation for each Ls (it is in series and carries no DC), and
only Ls is searched (38 simulations a point).

**19. Benches that reloaded the circuit for every code took 45 minutes on the extracted core.**
Run: signoff run on the first extracted core. Cause: each code and supply was set by `alterparam`
and `reset`, which reloads the deck: about 4 s an operating point on 588 devices, 33 a mismatch
sample of the dc bench, 90 samples. Fix: codes and supplies are changed by `alter` on the board's
sources and the temperature by `option temp`, with no reload (benches/fixture.py, `setting`),
so each operating point starts from the last solution (about 1 s). A scratch deck gave the same
current to six digits both ways; the dc bench still reads code 0 twice and fails if the two differ
by more than 1e-5. The iip3 bench's two levels now run side by side: each transient of 106 ns at a
2 ps step takes about 15 minutes on the extracted core, so its timeout is 40 minutes.

**20. A converged operating point was taken for a failed one.** Run: the startup bench at
slow_cold on the extracted core. Cause: the benches failed on any "gmin stepping failed" note,
but ngspice then tries true gmin stepping and source stepping, and there the operating point
converged (true gmin stepping completed). Fix: only ngspice's last resort, a transient from zero
("transient op"), or a failed source stepping that leads to it, fails a bench.

**21. The model left the bank's fixed capacitor out, and its S21 was 6 dB low.** Run: the model
bench at typical on the extracted core, first cut. The model read S21 8.6 dB against the
transistors' 14.5 dB, and its tank resonated at 7.6 GHz with 364 fF at dl. Cause: the blocks are
cut from the flat extraction by their nets, and the bank's centring capacitor Cfix (dl to vss, about
340 fF) touches no net of the bank's own, so it fell into no block; the middle segments of the
bank's pull-up chains (unnamed nets) did the same. Fix: the bank block takes Cfix by its nets, a
block takes every device on an unnamed net that it reaches, and the bench now fails when a device
at one of the model's nodes is in no block (python/wisla/blocks.py, `uncovered`). With it the model
reads S21 14.59 dB and NF 2.277 dB against the transistors' 14.50 dB and 2.317 dB. The noise_shares
bench's grouping still puts Cfix and those chain segments in its "core" group (0.001 of F - 1 in
all), which its table says is the rest of the core.

**22. Rb drawn as the wrong resistor would have read as no Rb at all.** Run: the noise_shares
bench on a copy with Rb drawn as rppd (the planted fault rb_as_rppd), first try. Cause: the
grouping of the extracted netlist called a resistor Rb only when it was an rhigh, so an rppd
between g1 and vb1 fell into the bias group and share_rb read near zero: the slip that most
raises Rb's noise would have passed the rb_noise row. Fix: a kit resistor (rhigh or rppd) between
g1 and vb1 is Rb, and one between dl and vdd_rf is Rsh, whatever it is drawn as
(python/wisla/noise.py, with a test); with it the slip reads 0.039 to 0.070 of F - 1 over the five
corners (0.005 to 0.015 as designed) and fails the row.

**23. The two circuit faults' layout builds raced for one temp file.** Run: the clean-clone
`bash .ci/run` at b1626f1; the faults step of `signoff run signoff/wisla.toml`
errored on rb_as_rppd, whose build (`make layout` on its copy) stopped with FileNotFoundError on
/tmp/bondpad_code_pre.py. Cause: the kit's PCell library, on loading, writes each preprocessed
PCell module to a fixed name in the system temp folder, imports it and deletes it. Both faults
build at once, so one build's delete could land between the other's write and import. The earlier
run passed by timing alone, and 24 runs of three builds at once here did not repeat it. Fix: `make
layout` sets TMPDIR to the checkout's own build/tmp. An strace of `make layout` shows the
preprocessed modules now opened under build/tmp and, before the fix, under /tmp.

**24. Every RF route was resistive, and the sign-off could not see it (review U1 to U3).** Run:
the committed layout at bba1484 extracted with resistance (`parasitics = "rc"`, 4,663 resistors,
1,464 nodes, against 23 resistors and 77 nodes capacitance-only) and the rf bench on it at
typical (`signoff sim` on a copy of signoff/wisla.toml with that line, 9 min 36 s): NF 7.43 dB,
S21 -0.98 dB, the S21 peak 344 MHz low after trim with the bank at tf = 0 and the bias at tb = 4
(the same layout capacitance-only: NF 2.32 dB, S21 14.5 dB, tb 8, tf 3). The routes on that
extraction (wisla.routes, the routes bench's measure): dl pin to M2's drains 12.5 ohm, to the bank
23.4, to Rsh 29.0, vdd_rf to Rsh 24.3; Cin's plate to M1's gates 33.7 ohm; s1 12.5, d1 12.6, s2
12.4; vcas 51 ohm; the buffer's source to Cout 20.3; vbsf 75; vss 4.7 to 15.8 ohm. Cause: every RF
pin reached its Metal3 track through a 0.7 x 0.2 um stack (two Via3, two Via4 and one TopVia1
cut), M1's gate reached Cin through one Via2 cut and a 40 um Metal4 trunk 0.7 um wide, and the
decoupling and coupling capacitors stood 40 to 90 um from their devices; the benches all simulated
the capacitance-only extraction, which carries none of it. Fix: the RF routes redrawn with a
budget each (below, "The routes"), the RF rows judged on the extraction with resistance
(signoff/wisla_rc.toml, since folded into signoff/wisla.toml by note 29; the same rows at the specification's limits under that configuration's
names), the routes measured on it with budgets as rows (signoff/wisla_core.toml, now extracted
with resistance too, so that its core_dc bench sees each pin's DC drop).

**25. The rf bench took 9.6 minutes at one corner on the extraction with resistance.** Run: the
rf bench at typical on one saved netlist of that extraction (4,488 resistors in that run; Magic's
resistance extraction of one layout gave 4,663 and 4,488 resistors in two runs, with figures
1e-4 dB apart), timed by stage with ngspice's `rusage`. Where the time went: 16 operating points of
the bias trim, 113 s; the frequency trim, 8 sweeps of 201 points, 100 s; the figures (12 sweeps
of 401 points, 2 of 201, 2 .noise runs), 270 s. Cause: on this netlist ngspice's plain first
Newton run never converges (not in 1000 iterations), and the gmin stepping after it starts from
zero, so each operating point cost 153 iterations of 27 ms; each .ac point cost 20 ms on the
default Sparse solver. Fix (benches/fixture.py, benches/rf.py): `option noopiter` goes to gmin
stepping at once (52 iterations, node voltages within 2e-10 of the old path's); KLU for the
operating points and .ac runs (0.85 s an operating point, 11 ms a point); the .noise runs on
Sparse in a session of their own (ngspice 45 refuses .noise on KLU), whose operating point must
equal the KLU session's within reltol, vntol and abstol; the trim codes and the six code pairs
shared among three single-thread sessions side by side. Same netlist, old and new code: every
figure the same to 1e-5 dB, 0.001 MHz and the sixth digit; 8 min 4 s against 50 and 68 s (482 s
of CPU against 118 and 169 s). Capacitance-only: 45 s against 18 s, figures within 2e-4 dB (its
operating points no longer come from the plain Newton run). Nothing of the extraction was dropped.

**26. On the redrawn core, extracted with resistance, the match sat low and the tank at the bank's
end.** Run: the rf bench at typical on the first redrawn layout (R and C): NF 2.71 dB, S21 12.0 dB,
worst S11 -7.5 dB, trim at tb = 0 and tf = 0. Then a scratch sweep (a script outside the project:
the production trim's frequency step at tb = 8, then S11, S21 and a 3-point .noise at the corner's
own temperature and supply, on the core extracted with resistance). Causes: the wide RF metal adds
capacitance (dl 163 fF in all on the extraction, g1 75 fF, against 60 and 27 fF before), so the
tank fell about 8% (the peak at tf = 4 5.08 GHz) and the input tuned low (Lg 3.85 nH gave S11 no
better than -7 dB); the routes' resistance (the bank's switch-side plates 5 to 20 ohm, the tank's
0.2 to 1.9 ohm) took about 1 dB of gain; the bias sat at +27% (note 27). Fix, from the sweep:
Lg 3.3 nH and Ls 0.7 nH (Lg 3.0 to 4.3 and Ls 0.5 to 1.0 swept); Cfix 15 to 12.5 um and Ld 1.2 to
1.26 nH, which put the trimmed bank code at 1 with worst-case passives and 5 with best-case ones
with R and C (scratch sweep at 1.26 nH), and at 2 and 6 with C only (rf bench), whose tank sits
about a code higher (1.24 nH put the C-only trim at 7 with best-case passives); Rsh 250 to 350 ohm (4 x 5 um): with 250 ohm S21 read 12.4 dB at typical and would
have left the kept crossing near 11 dB. The sweep at Ld 1.24 nH, R and C, at the five corners
(typical, slow_hot, slow_cold, fast_cold, ss_bcs_hot, bias code 8 with the replica's feed at 21
units): NF 2.37, 2.86, 1.86, 1.88, 2.98 dB; S21 14.1, 13.3, 14.8, 14.4, 12.1 dB; worst S11 in band
-11.9, -12.0, -11.6, -11.7, -11.9 dB (trimmed; untrimmed no worse than -11.3 dB). The figures of the sign-off runs are
in the README's table. The target of 13 dB of S21 everywhere is not met at the kept crossing.

**27. The replica's own wiring set the core current 27% high.** Run: core_dc at typical on the first
redrawn layout, extracted with resistance: untrimmed +27.0%, outside the DAC's 20%. Cause: the
replica's M1 and M2 copies stood in the front row beside M1 and M2, and their sources and the Li
copy reached XRLS and XRLI in the bias rows 40 um above through 0.3 um Metal3 tracks and 0.7 um
Metal4 trunks: 37 ohm on s1r, 34 on d1r, 46 on s2r (wisla.routes), so at 600 uA the replica's
source sat 15 mV higher than a copy of M1's (3 mA in Ls's 2.1 ohm and the s1 route's 0.4 ohm).
First fix: 1.5 um tracks, 20 ohm, +14.8%. Second: the copies moved into the bias row beside their
resistors (dummies of their size keep M1's and M2's surroundings), about 10 ohm a net, still
+14.8% with the replica's return through the core's ground (about 6 ohm to the vss pin) and the
resistors' single-cut pads. Third: the replica's feed from 24 to 21 units (525 uA): its lower
current density takes about as much off vb1 as its wiring's excess drop adds: untrimmed -0.6% at
typical. But the capacitance-only extraction, which the transients and the mismatch runs simulate,
has none of that wiring, and there the trim then went to tb = 13 to 15 (a clean-clone CI run,
stopped in its mismatch samples). Kept: 23 units (575 uA), between the two: untrimmed +8.8% at
typical with R and C (core_dc), and -6.5% at slow_cold with C only, its trim at tb = 10 (dc bench,
no mismatch). The replica therefore no longer matches the core by its drops alone; its
wiring (about 26 ohm on the source against the 14 ohm that would copy M1's) is a fixed
resistance in metal, and the trim takes what is left. The replica's resistors beside its copies
in the front row would remove it, but the front row has no room.

**28. The DAC reached +19.96%, not +20%, at the kept crossing.** Run: codes bench at every corner
in the clean-clone CI run of fb3f8b9 (capacitance-only extraction): +19.96% at ss_bcs_hot (slow
MOS, best-case passives, 85 C, 1.08 V), +20.3 to +20.6% at the four locked corners. Cause: the
replica's feed at 23 units (failure 27) runs its copies at a lower current density, and the core
current follows the DAC a little less than 1:1, least where the devices are slow and hot at low
supply; 27 fixed units left the DAC itself +21.7% at code 15. Fix: the fixed share from 27 to 26
units (code 15 is 1.224x of mid-scale, steps of 3.0% against 2.9%), and the PMOS diode's units
from 38.4 to 37.2 um, so that mid-scale gives the mirror's outputs the same current as before.
Runs: codes bench at ss_bcs_hot, -21.1% and +20.6%; rf bench at typical on the extraction with
resistance, the same trim (tb 5, tf 3) and NF 2.36 dB, S21 14.2 dB; dc bench at slow_cold with its
30 samples, worst -3.50% (sample 24) against -3.16% (sample 21) before: the larger step adds 0.05%
to the half step, and one unit fewer in the array shifts every later instance's mismatch draw, so
the 30 samples are a new draw. The row's 4% holds; the 3% target was missed before and is still.
In the clean-clone CI run of d92a998 (capacitance-only extraction) the DAC spans -21.1 to -21.5%
and +20.6 to +21.3% at the five corners (dac_low and dac_high met), and slow_cold's worst sample
reads -3.50%; at the six crossings, extracted with R and C, -22.0 to -22.8% and +20.8 to +23.1%
(the crossings).

**29. The bias and mismatch rows judged a netlist without the replica's wiring (review W1).** Run:
the clean-clone CI run of d92a998, where the rf bench was judged on the extraction with resistance
but the dc bench (30 seeds), the codes, the transients and the model's blocks on the
capacitance-only one: the trim sat at tb 9 to 10 on C only against 5 to 6 with R and C, and the
untrimmed core current read -3.8% at typical on C only against +9.0% with R and C (core_dc).
Cause: two extractions of one layout; the replica's source wiring (about 26 ohm against the 14 ohm
that would copy M1's, failure 27) was in one and not the other, so the mismatch rows judged a bias
that the drawn part does not have. Fix: one extraction, with resistance, for every bench of the
LNA (signoff/wisla.toml; the second configuration folded into it), and the replica redrawn to copy
the core (failure 30). The recorded comparison of the two extractions at typical stays below ("One
extraction").

**30. The replica's wiring was not a copy of the core's (review W1, W2).** Run: core_dc at the four
locked corners and the dc bench at ss_bcs_hot (no mismatch), R and C at each corner's wire scale,
at ca2b03c: untrimmed core current +9.05% typical, +15.32% slow_hot, +14.28% slow_cold, +5.80%
fast_cold, +5.65% ss_bcs_hot; the wires scaled by 2.2 would move the trim by three codes. Causes:
the copies of M1 and M2 reached XRLS and XRLI through about 10 ohm a net and returned through the
core's ground (about 6 ohm to the vss pin), where M1's current leaves by s1 and the external Ls;
XRLS still copied a 0.6 nH Ls; and the replica's 575 uA feed came down the left-edge trunk onto
the 0.3 um vb1 track and ran about 85 um (26 ohm) along it past Rb's tap to the M2 copy's drains,
so M1's gate sat about 11 mV above its copy's (an operating-point print after the copies were first
redrawn still read +9.5% typical and +27.0% slow_hot). Fix (layout/wisla_core.py,
cells/bias_dac.spice): each copy one PCell of its units (5 and 6 fingers), every strip on Via1 and
Via2 columns into a bus that lands across its resistor's pad; XRLS's return through a tower
straight up into the TopMetal2 ground (0.95 ohm from the vss pin, the pad's single Via1 row
included; not at the pin itself, where the ground has no room); the feed on a trunk of its own onto
the M2 copy's drains. The replica's wiring is now 2.02 ohm (copy to XRLS), 0.95 ohm (XRLS to the
pin), 2.07 ohm (d1r), 2.19 ohm (s2r), on the routes bench's measure. XRLS 17.2 um (11.1 ohm
extracted) and XRLI 10.8 um (17.7 ohm) take the rest of 5 x (Ls's 2.42 + s1's 0.40 ohm) = 14.1 ohm
and 5 x (Li's 3.46 + d1's 0.58 + s2's 0.35 ohm) = 21.9 ohm. Feed kept at 23 units (24 moves every
corner by about +4.3%). Untrimmed core current, same runs: -1.53% typical, -0.13% slow_hot, -2.47%
slow_cold, -1.38% fast_cold, -3.65% ss_bcs_hot; with the copies' wiring scaled as the core's, the
replica now tracks the wire corners (the trim at tb 7 to 9 at every crossing, the crossings).

**31. The wire and via resistance was typical at every corner (review W2).** Run: the dc bench at
slow_cold (no mismatch) on the extraction with resistance, its wires scaled by 1.72 (the first cut
of the stand-in, before failure 30's replica): M1's Vds 0.258 V after trim, untrimmed +14.3%, trim
at tb 3. Cause: signoff's extraction writes Magic's typical wire and via figures at every corner
with no temperature coefficient (signoff/pending, the tool row wire_resistance_corners), so the
benches judged every corner on typical wires. Fix (python/wisla/wires.py, benches/fixture.py):
each bench simulates a copy of the extraction with every wire and via resistor scaled to the
corner: the process specification's maximum over typical with worst-case passives, minimum over
typical with best-case ones ("SG13G2 Process Specification", sections 2.13 and 2.14), the larger
factor of all layers since the extraction names no resistor by layer (20/9 of a Via1 to Via4 cut;
15/18 of TopMetal1), times the metals' temperature coefficient (3800 ppm/K above 27 C, 3400 below):
x1.00 typical, x2.71 slow_hot, x1.72 slow_cold, x0.64 fast_cold, x1.02 ss_bcs_hot. Every bench
prints wire_scale, wire_scale_trim and wire_resistors. The routes bench stays at the typical
figures of its budgets.

**32. The production trim saw the corner's wires at the corner's temperature (review X1).** Run: a
fresh reader's scripts on the stand-in's first cut, slow_cold: the trim picked tb 3 and the core
read -2.19% at -40 C with the wires at x1.72 (their figure at -40 C), against tb 2 and -5.64% with
the wires at their 27 C figure (x2.22), outside the core_current row's 4%; at slow_hot the trim
went to tb 1 and tf 0, the bank's rail. Cause: the copy carried the corner's temperature in its
values, while the trim runs at 27 C (`.temp 27`, or `option temp` within the dc bench's session).
Fix: each wire's value carries the passive factor alone and its tc1 the coefficient (relative to
ngspice's 27 C), so that a deck's temperature moves the wires with the devices; a test runs
ngspice on one wire at 27 and 85 C in one session (tests/test_wires.py).

**33. The model and the noise grouping found no M1 on the extraction with resistance.** Run: the
model and noise_shares benches at typical on signoff/wisla.toml with `parasitics = "rc"`:
"NoiseError: the extracted netlist holds no device of M1". Cause: devices and blocks were matched by
whole net names, and the extraction with resistance splits each net into Magic's sub-nodes
(s1__label0xt10) joined by wire resistors. Fix (python/wisla/noise.py, blocks.py): devices grouped
by their nets' base names; each block cut with the wires that carry its own current from its ports'
hubs (the pins, M1's and M2's gate sub-nodes) to its devices, each wiring capacitor in one block; a
device or a wire resistor at the model's nodes in no block fails the bench, and so does a cut route
more than 2% off the whole net's resistance. Met on the way: a block deck's operating point failed
on a sub-node kept for its 1% share but joined only through wires each under it (Magic's reduced
networks are dense meshes): every kept sub-node is now joined to its hub along its largest-current
wires and the share threshold is 0.1%; the model's buffer noise was a third low (0.033 against
0.051 of F - 1), since it was read at rfout with dl at AC ground while the buffer's routes put noise
at dl: the buffer's noise is now taken at both its ports with their correlation, from four .noise
runs (0.0515 against 0.0517); the model's S21 fell with the wire scale faster than the
transistors' (+0.21 dB at fast_cold, -0.12 dB at slow_hot), since the buffer's vdd route went only
to the pin in its cut where Cdd decouples it nearer: the buffer's block takes Cdd and vdd's whole
network (now -0.02 to +0.13 dB); ngspice's integral of one wire resistor's noise over 5.49 to 5.51
GHz read NaN on the planted fault's extraction: the shares are each device's density at 5.5 GHz,
referred to the input by the run's gain; and the noise summary of 31,000 lines took 67 s in Python
(every name compared with every other): a prefix lookup.

**34. On the extraction with resistance the whole-circuit benches took 3 to 90 minutes each at
typical, and kick and iip3 could not finish.** Run: dc, codes, function, kick, startup and iip3 at
typical on one saved netlist of the extraction with resistance (7,071 wire resistors, wire scale
1.0), timed with /usr/bin/time and with ngspice's rusage after each analysis. Where the time went:
each operating point 7.2 s (156 Sparse iterations, the first 100 in the plain Newton run that
never converges); each .ac point 20 ms; each transient step 83 ms (two iterations, 33 ms of each
in Sparse's factorisation). At a 2 ps step function takes 5,008 steps, kick 5,514 a pair for five
pairs in one session (35 min, so fixture.run stopped it at 15 min), and iip3 53,000 a level (88 min
of CPU, stopped by signoff at 30 min; its ngspice sessions, in a process session of their own, ran
on after the bench was stopped). startup takes 4,594 steps; dc solved 33 operating points a sample.
Fix, as in note 25: every session on KLU with noopiter (an operating point 0.44 s in 60
iterations; an .ac point 6 ms; a transient step 11.5 ms alone, 14 to 20 ms on a loaded machine:
2.9 ms of device evaluation for 566 PSP instances and 2.5 ms of KLU refactorisation an iteration);
codes and kick share their work among three sessions side by side; dc's session keeps the trimmed
code itself (fixture.keep_nearest, on currents printed to 16 figures and checked against
trim.bias_code) and solves 19 operating points instead of 33; rf's .noise session starts beside two
.ac sessions; ngspice now runs in the bench's process group. Nothing of the extraction was dropped;
windows, tones and steps are unchanged. On one netlist, old code against new (CPU, then wall):

| bench at typical | old | new | figures, new against old |
|---|---|---|---|
| dc, one session | 178 s, 2:58 | 11.4 s, 11.4 s | the same to six digits; M1's Vds within 2e-6 V |
| dc, one slow_cold sample | 310 s, 5:22 | 18.8 s, 18.7 s | the same but 1e-6 V |
| codes | 252 s, 4:15 | 39 s, 15.5 s | currents within one count of the sixth digit |
| function | 528 s, 9:18 | 119 s, 1:42 | gain 14.1568 dB both |
| startup | 433 s, 7:14 | 83 s, 1:24 | settling, peak and step the same; the final error and the overshoot at their numerical floor |
| kick | 2,033 s, 35:12 | 406 s, 2:54 | the same 5,514 time points a pair, waveforms within 0.4 uV of a 12 mV peak |
| iip3 | about 88 min of CPU a level | 1,762 s, 15:56 | IIP3 -8.5135 dBm and slope 3.0495 both |
| rf | 75 s, 32 s | 74 s, 30 s | the same |
| model, noise_shares | failed (note 33) | 42 s, 29 s; 28 s, 19 s | - |

iip3 stays the longest: 53,000 steps of at least 11 ms a level, and the locked tones (5.49 and 5.51
GHz) need the 100 ns window. A 4 ps step took 8.5 min and moved IIP3 by +0.034 dB, so the 2 ps step
stays; `make typical` is therefore bound by iip3 (README, the main job's time), and every other
bench at typical takes under 4 minutes of wall.

**35. On the extraction with resistance the core current missed 4% at slow_cold in 3 of 90 samples.**
Run: the clean-clone CI run of 6e0f3e9 (`signoff run signoff/wisla.toml`, the core extracted with
resistance at each corner's wire scale, the replica of failure 30): row core_current, -4.53% at
slow_cold sample 13 (trim condition 2.958 mA, -1.41%; at -40 C and 1.08 V 2.864 mA), -4.01% and
-4.00% in samples 10 and 30, the other 87 from -3.84 to +1.59%; on the capacitance-only extraction
the worst had been -3.50%. Cause, from the dc bench at slow_cold with no mismatch (`signoff sim ...
dc --corner slow_cold --samples 0`, and with `--at vdd=1.2` and `--at temp=27`): the trimmed core
current drifts -2.47% from the trim condition, -1.04% from the temperature alone and -1.33% from
the supply alone, so the trim's half step (1.45%) and the samples' own drift (up to -0.7% more)
pass 4%. The supply's share is failure 9's: the PMOS mirror's replica branch has vdd - vb1 across
it, which falls with the supply, while its diode does not. The capacitance-only netlist had hidden
part of it behind the replica's excess wiring, whose drop offset it. Not fixed in this round: three
attempts at the bias's supply drift are recorded (failure 9) and the replica now copies the core;
the row stands in signoff/pending with this figure. Next: the replica's branch with its own supply
rejection (a cascoded or regulated PMOS feed within the 1.08 V headroom) goes with the replica's
cascode copy of the wider cascode (review W5).

**36. A 600 um cascode at minimum length put |Z_d1| over its 80 ohm bound.**
Run: scratch copies of the core extracted with resistance at ec4df00 (the 120 um cascode's layout)
with each of M2's and its copy's fingers repeated to the new width, run through the benches' own
fixture (rf, codes, tank) at typical, slow_hot and ss_bcs_hot; not committed, since the layout of the
wider cascode came after. M2 600 um in 150 fingers at 0.13 um: the cascode node s2 held 468 fF (M2's
drain at AC ground; rf bench, s2_c_ff), Li 1.79 nH resonated it at 5.50 GHz (5.47 to 5.68 GHz over
the three corners), NF 2.20 dB and S21 14.2 dB at typical, but |Z_d1| read 82.5 ohm (82.2 at slow_hot,
81.8 at ss_bcs_hot). Cause: the cascode's input is not 1/gm2: at 0.13 um the tank's impedance
comes back through M2's low intrinsic gain, so s2 looks like 45 to 55 ohm of resistance, and
Li's own reactance (62 ohm at 5.5 GHz) adds to it. Fix: a smaller Li with more capacitance on
s2 to resonate: 720 um and Li 1.5 nH read |Z_d1| 75 ohm.

**37. The 720 um cascode at minimum length left S21 at 12.4 dB at slow_hot.**
Run: as failure 36, 720 um in 180 fingers at 0.13 um, Li 1.5 nH, Ld 1.06 nH, Rsh 4 x 9 um: S21 14.1
dB at typical, 12.4 at slow_hot and 12.6 at ss_bcs_hot (the margin target is 13 dB everywhere); Rsh 4
x 18 um gave 13.3 dB at slow_hot with |Z_d1| 78.3 ohm. Cause, from the tank bench (benches/tank.py,
the same scratch netlist, typical): the tank held 789 fF (M2's drain 407, dl's wiring 166, the bank
at code 3 138, Msf's gate 77) and 153 ohm, whose largest loss after Ld's 370 ohm was 336 ohm left
over once Rsh, the bank and the buffer are counted: M2's output. M2 alone with its source at AC
ground draws 3.40 mS at 0.13 um, 3.04 mS at 0.18 um and 2.55 mS at 0.25 um (3 mA, typical), and its
Vgs at 3 mA is no higher at the longer length (the halo implant). Fix: M2 480 um at 0.25 um (120
fingers): s2 holds 527 fF (Li 1.55 nH resonates it at 5.57 GHz), the tank 658 fF and 184 ohm at
Rsh 4 x 18 um, S21 16.6 dB at typical; with Rsh 4 x 14 um S21 14.0 dB and NF 2.94 dB at slow_hot,
|Z_d1| 73 ohm.

**38. With no fixed MIM in the tank the bank's reach spread wider than its window.**
Run: codes bench (reach from the default code 3) on the scratch netlists of failure 37 at the five
corners and the five crossings of benches/crossings/crossings.toml. With 4.9 um units and no Cfix
the reach read +6.26% (ss_bcs_hot) to +8.18% (fast MOS, worst-case passives, -40 C): 1.31 times;
4.3 um units +4.63 to +6.12% (1.32 times). The window (+5 to +6.5%, the same down) allows 1.30.
Cause: with the cascode's drain and the wiring most of the tank, the units' share follows the
MIM's corner (+-10%) while the MOS share moves the other way. Fix: a fixed MIM back in the tank
(Cfix 8 um, 97 fF), so that about 30% of it is MIM: 1.28 times with 8 um (1.26 with 10 um, which
costs Ld more), and units of 4.75 um centre the reach: +5.01 to +6.47% and -5.01 to -6.25% over
the corners and crossings run, inside the window with little to spare (the drawn core's figures
are in failure 40).

**39. Ld centred for the default code at typical put NF over 3.0 dB at slow_hot.**
Run: the rf bench at the five corners (`signoff sim signoff/wisla.toml rf --corner C -j 1 --samples
0`, the core extracted with resistance at each corner's wire scale, the layout of 5b6656e) on a
scratch copy of the cells with Ld 1.04 nH, against the same bench on the cells with Ld 1.08 nH. With
1.08 nH the tank at the default code tf = 3 sits at 5.42 GHz at typical (codes bench,
tank_default_ghz), so the trim picks tf = 2 at typical and tf = 1 at the slow corners; 1.04 nH
centres it (tf = 3 at typical). Figures after trim, NF and S21:

| corner | Ld 1.04 nH | Ld 1.08 nH (kept) |
|---|---|---|
| typical | 2.361 dB, 15.31 dB (tf 3) | 2.351 dB, 15.55 dB (tf 2) |
| slow_hot | **3.017 dB**, 13.42 dB | 2.991 dB, 13.79 dB (tf 1) |
| slow_cold | 1.848 dB, 15.76 dB | 1.835 dB, 16.08 dB (tf 1) |
| fast_cold | 1.829 dB, 16.08 dB, S11 -11.04 dB (tf 5) | 1.817 dB, 16.32 dB, S11 -12.46 dB (tf 3) |
| ss_bcs_hot | 2.948 dB, 13.35 dB (tf 4) | 2.934 dB, 13.56 dB (tf 3) |

Cause: the tank's parallel resistance is mostly Ld's own loss (Q 10, about wL Q), which falls with
Ld, so the gain falls (0.2 to 0.4 dB) and the noise of Rsh, the buffer and the bank, referred to the
input through it, rises; at slow_hot NF has 0.01 dB of room. Fix: Ld stays 1.08 nH; the trim leaves
one to two codes below the trimmed code at the slow corners (tf never at a rail over the corners and
crossings run) and the bank's reach is judged from the default code (failure 40).

**40. On the drawn core the bank's reach from the default code fell under the 5% window.**
Run: the codes bench (reach from tf = 3 to tf = 0 and tf = 7, rows bank_high and bank_low, +5 to
+6.5% and -5 to -6.5%) at the five corners of signoff/wisla.toml and, by `make crossings`, the
crossings of benches/crossings/crossings.toml, on the core extracted with resistance at each one's
wire scale (layout of 5b6656e; units 4.75 um, Cfix 97 fF):

| corner | tf = 0 | tf = 7 | | corner | tf = 0 | tf = 7 |
|---|---|---|---|---|---|---|
| typical | +4.89% | -4.64% | | x_ff_hot_lowv | +4.35% | -4.16% |
| slow_hot | +5.22% | -4.98% | | x_ff_wcs_hot | +5.45% | -5.14% |
| fast_cold | +4.49% | -4.26% | | x_ff_wcs_cold | +5.50% | -5.18% |
| ss_bcs_hot | +4.26% | -4.08% | | x_ss_bcs_cold | +4.30% | -4.11% |
| | | | | x_ss_cold_typ | +4.81% | -4.58% |

Every figure is inside the 6.5% guard; the 5% reach is missed up at all but slow_hot and the two
fast, worst-case crossings, and down at all but those two crossings. Cause: the drawn core puts 211
fF of wiring and 268 fF of M2's drain on dl (tank bench at typical: 792 fF at tf = 3, of which the
bank and Cfix are 228 fF), against 166 and the scratch sizes of failure 38, so the units are a
smaller share of the tank than the size chosen there. The reach also spreads 1.29 times from the
least to the most (+4.26 to +5.50%), since the units follow the MIM's corner (+-10%) and the MOS
share moves the other way, and the upward reach is about 1.06 times the downward one at every
corner: a window of +-5 to +-6.5% holds both only if the spread is at most 6.5 / (5 x 1.06) =
1.23. Larger units alone move the whole spread up: 1.17 times the unit capacitance meets bank_high
everywhere and still misses bank_low by up to 0.2 points. Attempts, after failure 38's three
(4.9 and 4.3 um units with no Cfix; Cfix 8 um with 4.75 um units), on the drawn core: units 5.15 um
square widen the bank's row until the tf2 and vdd trunks cross (not drawable in the row as placed);
units 4.75 x 5.55 um and 4.75 x 5.35 um make the core 150.185 and 150.085 um tall, over its 150 um
budget. Holding the spread to 1.23 needs the MIM about half the tank, an Ld near 0.8 nH, whose loss
(failure 39) takes S21 down by about 2.5 dB, under the 13 dB margin target at ss_bcs_hot. Not met:
rows bank_high and bank_low stand in signoff/pending with these figures; units stay 4.75 um. The
trim's range is not short of the band: the trimmed code lies at tf = 1 to 3 at the corners and at the crossings, never at a
rail.

**41. The model and the noise grouping failed on the redrawn core.** Run: the model and
noise_shares benches at typical (`signoff sim signoff/wisla.toml model noise_shares --corner typical`,
core extracted with resistance, layout of 5b6656e). Both stopped: "M2: the gates sit on 2 sub-nodes";
then, past that, "block vcas: device x25 reaches net xbias_d2r, neither a port nor its own". Cause:
Magic's reduction of M2's 480 um gate network gives two sub-nodes, each with 60 fingers, joined to
each other (2.25 ohm) and to a star node (1.12 and 1.14 ohm) that leads on to CC's plate (0.0095 ohm),
where the model's blocks wanted all of M2's gates on one sub-node as the hub of vcas; and the
replica's M2 copy now drains at its level shift d2r, not vb1, which the vcas block did not have as a
port. Fix (python/wisla/blocks.py, benches/model.py, with tests): where the gates spread over several
sub-nodes of one net, the hub is the sub-node off them from which their route is least (here the star
node, 0.563 ohm, beside CC's plate at 0.572, the routes bench's vcas figure), and each gate group
keeps its own wire in M2's block; the vcas block's ports hold d2r for vb1. The model then read NF
2.401 dB against the transistors' 2.352 dB at typical (model_nf +0.050 dB) and S21 15.57 against
15.53 dB.

**42. The follower's widened gate columns stood 0.21 um from wide-metal neighbours.** Run: the
clean-clone CI run of 7083ae2, `signoff run signoff/wisla_core.toml`: the rules bench read
m2to5_wide_space -0.03 um (Metal4, 0.21 um over an 11.65 um run at x 91.0 and 112.5 um, y 10.3 to
22.0 um), where the kit's DRC deck had passed (its shielded check does not see it; the rules bench's
is unshielded). Cause: the follower's gate columns, widened on Metal1 to Metal4 to 3.8 um (layout
of 740f18f), were drawn 0.21 um from the vss and vdd trunks beside them, the plain space, where a
line wider than 0.39 um needs 0.24 um (Mn.e). Fix: the columns keep 0.24 um (MSF_COL_SPACE in
layout/wisla_core.py): m2to5_wide_space margin 0.0 um, route_tank_msf 0.3506 ohm (0.3506 before, to
four figures), DRC and LVS clean (`signoff run signoff/wisla_core.toml`, SIGNOFF OPEN on the routes
over budget and nothing else).

## The tank with the resonant Li

The tank's budget, part by part. Run: the tank bench (`make tank-budget`'s two runs, `signoff sim
benches/tank/tank.toml tank --corner C -j 1 --samples 0`, at 9e0256e), the core extracted with
resistance at the corner's wire scale, the bias code from the production trim, the bank at its
default code tf = 3 (Cfix is part of the bank's cell, so its 97 fF is in the bank's row). C and the
parallel R at dl, 5.5 GHz; the buffer's negative R is Msf's gate conductance through Cgs with its
source loaded by Cout and 50 ohm.

| part | typical C | typical R | ss_bcs_hot C | ss_bcs_hot R |
|---|---|---|---|---|
| M2's drain (480 um at 0.25 um, source at AC ground) | 268.4 fF | - | 273.5 fF | - |
| Msf's gate (the buffer into 50 ohm) | 76.9 fF | -6462 ohm | 77.0 fF | -6177 ohm |
| the bank at tf = 3 with Cfix | 228.1 fF | 7067 ohm | 208.7 fF | 6130 ohm |
| dl's wiring (the extraction's capacitors) | 210.6 fF | - | 210.6 fF | - |
| Rsh (rppd 4 x 14 um) | 3.1 fF | 925 ohm | 3.1 fF | 842 ohm |
| Ld's loss (1.08 nH, Q 10, parallel form) | - | 377 ohm | - | 377 ohm |
| the rest: M2's output with its source network, pull-ups, bodies | 4.9 fF | 560 ohm | 8.5 fF | 515 ohm |
| the whole tank | 792.1 fF | 182 ohm | 781.4 fF | 173 ohm |
| f = 1/(2 pi sqrt(Ld C)) | 5.44 GHz | | 5.48 GHz | |

M2's drain and the wiring are 60% of the capacitance and the MIM (the bank's units and Cfix) under
30%, which sets the bank's reach and its spread (failures 38 and 40). Ld's own loss is the largest
conductance, then M2's output through its source network (the rest, 515 to 560 ohm), then Rsh.
With the resonant Li (1.55 nH at s2) this tank gives S21 15.55 dB at typical and 13.56 dB at
ss_bcs_hot after trim (rf bench, same extraction; the README's results table has the clean-clone
CI run's). The sizes came in this order, each recorded as a failure where it missed: M2 at 600 and
720 um (failures 36, 37), then 480 um at 0.25 um; Rsh 4 x 10, 14 and 18 um (failure 37; 14 kept
for |Z_d1|); Cfix and the unit (failure 38); Ld (failure 39); the bank's reach on the drawn core
(failure 40).

## The cascode copy's headroom

With the 480 um cascode M2's Vgs at 3 mA is about 0.12 V lower than the 120 um one's, so the
replica's M2 copy, whose drain sat at vb1, fell to Vds 0.04 to 0.14 V against a Vdsat of 0.15 to
0.22 V (schematic, dc bench) everywhere but at slow MOS when cold: triode, and the replica's
current no longer copied the core's. Fix (cells/bias_dac.spice): the copy drains at d2r, a level
shift S = I_s x 10.3 kohm (XRLV) above vb1, I_s a share of the vcas shunt's current, which is largest
where the headroom is least (fast MOS, hot, high supply). Row replica_headroom holds the copy's
least-margin finger's Vds - Vdsat at 50 mV or more at the trimmed code (dc bench). Run: `make
crossings` at 9e0256e (nominal, the core extracted with resistance at each crossing's wire scale):

| crossing | copy's Vds - Vdsat | M1's Vds | core current after trim |
|---|---|---|---|
| slow MOS, typical passives, -40 C, 1.08 V | 0.152 V | 0.452 V | +0.17% |
| fast MOS, best-case passives, 85 C, 1.08 V | 0.122 V | 0.434 V | +2.44% |
| slow MOS, best-case passives, 85 C, 1.08 V (ss_bcs_hot) | 0.085 V | 0.467 V | +0.11% |
| slow MOS, best-case passives, -40 C, 1.08 V | 0.147 V | 0.456 V | -0.54% |
| fast MOS, worst-case passives, 85 C, 1.32 V | 0.228 V | 0.474 V | +1.55% |
| fast MOS, worst-case passives, -40 C, 1.32 V | 0.270 V | 0.481 V | -1.51% |

The five corners' figures, and the least over the 30 mismatch seeds at the slow and fast corners,
are in the README's results table (rows replica_headroom, m1_headroom, core_current). The fast,
worst-case, 85 C crossing, which drifted +3.80% after trim with the copy's drain at vb1 (`make
crossings` at 266dab7), now reads +1.55%. The fast, best-case, 85 C, 1.08 V crossing, the largest
drift here (+2.44%), with the 30 fixed seeds (`signoff sim benches/crossings/crossings.toml dc
--corner x_ff_hot_lowv --samples 30`, 9e0256e's core): -0.11 to +2.49% after trim, tb 6 to 10, M1's
Vds 0.430 V or more.

## The routes

Run: the routes bench on the core extracted with resistance (`signoff sim signoff/wisla_core.toml
routes --corner typical`, the layout of 5b6656e with the 480 um cascode; about 7,600 resistors;
Magic's resistance extraction of one layout varies by a few percent in resistor count between runs),
its measure: from each pin or capacitor plate to all the fingers of a device, each finger drawing an
equal share of the current, at the extraction's typical wire figures (the budgets' own). The kit's
figures: 9 ohm a Via1 to Via4 cut, 2.2 ohm a TopVia1 cut, 1.1 ohm a TopVia2 cut, 15 ohm a poly
contact, 17 ohm a diffusion contact, 110 mohm/sq Metal1, 88 mohm/sq Metal2 to Metal5, 18 mohm/sq
TopMetal1, 11 mohm/sq TopMetal2. Every source and drain strip of M1, M2, Msf and the tail has Via1
along its whole length into a 5 um bus (Metal2 to Metal5, every via level filled), stacked to
TopMetal1 and TopMetal2; gates on Metal1 bars fed from tower columns.

What each route over its budget costs: `make route-costs`'s run at 5e3b90e (`signoff sim
benches/route_costs/route_costs.toml route_costs --corner ss_bcs_hot`), the rf bench at ss_bcs_hot
(the lowest S21 of the crossings; wires x1.02) on a scratch copy of the extraction with that route's
own resistors (the fewest that dissipate 99% of its power in its measure) at 0.1%, against the same
bench on the extraction as it is (S21 13.58 dB, NF 2.933 dB, trim tb 8, tf 3; every copy trimmed to
the same codes). "Back" is what the route's resistance costs: S21 with it at 0.1% less the base, and
the base NF less NF with it at 0.1%. "Before" is the layout of 266dab7 (the 120 um cascode).

| route | drawn as | before | extracted, R and C | budget | S21 back | NF back |
|---|---|---|---|---|---|---|
| tank: dl to M2's drains | 120 fingers, the drain strips split at 0.4 of the finger with their cuts on the longer part, each a Via1 and Via2 column into the drain bus under a TopMetal2 strap; the dl pin 8 um wide | 0.508 | 0.206 | 0.2 (over) | +0.06 dB | +0.006 dB |
| tank: dl to Msf's gates | the follower's gate columns widened on Metal1 to TopMetal2 with their own TopVia1 and TopVia2 arrays | 0.680 | 0.351 | 0.2 (over) | +0.05 dB | +0.005 dB |
| tank: dl to the bank's plates | the bank's Metal5 landing and its riser | 0.235 | 0.156 | 0.2 | - | - |
| tank: dl to Cfix | Cfix over the landing's left end, its top plate down onto the landing | 0.186 | 0.138 | 0.2 | - | - |
| tank: dl to Rsh | Rsh upright under the landing, its dl end on a Metal1 to Metal4 tower into the landing's Metal5 | 1.944 | 1.770 | 0.2 (over) | +0.04 dB | +0.002 dB |
| tank: vdd_rf to Rsh | Rsh's vdd_rf end on Metal5 and TopMetal1 14 um wide into Cdrf's plate | 1.815 | 1.552 | 0.2 (over) | -0.00 dB | -0.000 dB |
| tank: vdd_rf to Cdrf | Cdrf's plate on TopMetal1 to the edge | 0.021 | 0.020 | 0.2 | - | - |
| vss to the tail | TopMetal2 planes under 30 um wide (the bottom plane under the bank, a right column, a plane over the right bias rows, CC's in two halves), the rail towers up to TopMetal1 under the pins, the vss pin on the bottom plane; the tail's fingers reach their strips through 12 to 24 ohm each in the extraction | 0.610 | 0.530 | 0.1 (over) | +0.05 dB | +0.002 dB |
| vss to the bank's switches | the same ground; the switches' fingers' own contact resistance | 0.354 | 0.324 | 0.1 (over) | +0.06 dB | +0.003 dB |
| vss to Cfix | the same ground; Cfix's vss plate up two towers | 0.233 | 0.123 | 0.1 (over) | +0.04 dB | +0.003 dB |
| vss to Cdrf | the same; Cdrf's plate grown into a tower (177 TopVia1, 25 TopVia2) | 0.105 | 0.095 | 0.1 | - | - |
| vss to CC, CSF, CB1, Cdd | the same; CSF's plate grown into a tower (126 TopVia1, 18 TopVia2) | 0.198, 0.155, 0.194, 0.152 | 0.188, 0.145, 0.183, 0.141 | 0.1 (over) | +0.05 dB each | +0.003 dB each |
| s1 | Via2 and Metal3 along the whole of each of M1's 13 source strips (10 Via2 a strip), a bus of 270 cuts a level, 55 TopVia1, a 10.3 um TopMetal1 leg to the pin; about 0.24 ohm is the extraction's resistance from each finger to its strip | 0.396 | 0.396 | 0.3 (over) | +0.06 dB | +0.028 dB |
| g1 | Cin over M1, two gate columns, M1's upper gate bar 0.98 um with three contact rows (75 contacts) | 0.467 | 0.467 | 0.5 | - | - |
| d1, s2 | drain bus on TopMetal2 to the pin; source bus, TopMetal1 to the pin | 0.586, 0.348 | 0.586, 0.300 | 1 | - | - |
| vcas | CC over M2, gate columns into its plate | 0.772 | 0.572 | 1 | - | - |
| buffer: so to Msf, so to the tail, rfout | Cout over the buffer; rfout on TopMetal1 from Cout's plate tower to the top edge | 0.448, 0.579, 0.269 | 0.435, 0.579, 0.269 | 1 | - | - |
| buffer: vbsf | both tail gate bars 0.98 um with contacts at their least pitch along the whole bar, TopMetal2 over the TopMetal1 leg, the leg into CSF as wide as CC's plate leaves it; Magic reduces vbsf to two resistors | 1.121 | 1.023 | 1 (over) | +0.00 dB | +0.001 dB |
| buffer: vdd to Msf's drains | Msf's drain bus (Metal2 to Metal5, 260 cuts a level) up to TopMetal1 (55 TopVia1), a 9.8 um TopMetal1 leg straight down to the vdd pin at the bottom edge | 0.437 | 0.424 | 1 | - | - |
| bank: switch-side plates to the switches (bits 0, 1, 2) | each unit's plate on its own via array down to its switch's drain strips, which run 0.7 um on under the diffusion on Metal1 to Metal3 | 19.97, 10.00, 5.01 | 1.338, 0.669, 0.335 | 1 (bit 0 over) | +0.00 dB (bit 0) | +0.000 dB |
| rfg to Cin | Metal5 at the left edge | 0.053 | 0.053 | 1 | - | - |

Each over-budget route alone gives back at most 0.06 dB of S21 and 0.028 dB of NF (s1) at the kept
crossing; together they are not run. The ground, s1 and vbsf stay over their budgets after two to four
redraws: much of what is left is the extraction's resistance from each finger to its strip (the
kit's contact figures) and Magic's reduction of a net to few nodes (vss reads 0.086 ohm at the pin's
node alone, whatever the label's place), not drawn metal. The routes over their budgets stand in
signoff/pending with these figures.

## The crossings

Run: `make crossings` at 9e0256e (each block's shortest bench, nominal without mismatch samples, at
each crossing; the core extracted with resistance, every wire and via resistor at the crossing's wire
scale; M2 480 um with Li 1.55 nH, the replica's copy on its level shift). Trim at 27 C and 1.2 V with
the crossing's process and passives (and their wires at 27 C), codes held. All 18 runs ended; the
codes bench exits 1 at four crossings on rows bank_high and bank_low alone (failure 40). Every
figure is from the extraction with resistance; S11 is the worst from 5.25 to 5.75 GHz, then from
5.15 to 5.85 GHz.

| crossing | wire scale | NF | S21 | worst S11 | s2's resonance | trimmed tb, tf | core current after trim; untrimmed | M1's Vds |
|---|---|---|---|---|---|---|---|---|
| slow MOS, typical passives, -40 C, 1.08 V | x0.77 | 1.80 dB | 16.04 dB | -14.5, -12.6 dB | 5.26 GHz | 8, 2 | +0.17%; +0.17% | 0.452 V |
| fast MOS, best-case passives, 85 C, 1.08 V | x1.02 | 2.88 dB | 14.06 dB | -15.6, -13.4 dB | 5.40 GHz | 9, 3 | +2.44%; -0.36% | 0.434 V |
| slow MOS, best-case passives, 85 C, 1.08 V (ss_bcs_hot) | x1.02 | 2.93 dB | 13.56 dB | -17.0, -14.1 dB | 5.37 GHz | 8, 3 | +0.11%; +0.11% | 0.467 V |
| slow MOS, best-case passives, -40 C, 1.08 V | x0.64 | 1.82 dB | 15.61 dB | -14.9, -12.8 dB | 5.27 GHz | 8, 3 | -0.54%; -0.54% | 0.456 V |
| fast MOS, worst-case passives, 85 C, 1.32 V | x2.71 | 2.95 dB | 14.85 dB | -13.1, -11.8 dB | 5.56 GHz | 7, 1 | +1.55%; +4.64% | 0.474 V |
| fast MOS, worst-case passives, -40 C, 1.32 V | x1.72 | 1.85 dB | 16.68 dB | -11.2, -10.4 dB | 5.42 GHz | 7, 1 | -1.51%; +1.51% | 0.481 V |

The DAC spans -21.4 to -22.8% and +20.5 to +22.6% at every crossing (rows dac_low and dac_high
met); the bank +4.26 to +5.50% and -4.08 to -5.18% (failure 40). Least Rollett K 5.03 (fast,
worst-case, -40 C); |Z_d1| at most 74.7 ohm; least Re(Zin) of the core 7.4 ohm; the S21 peak
within 54 MHz of 5.5 GHz after trim. Findings:
- Slow MOS with best-case passives at 85 C and 1.08 V still has the lowest S21 (13.56 dB): it stays
  the kept corner ss_bcs_hot of signoff/wisla.toml. The highest NF is at fast MOS with worst-case
  passives at 85 C and 1.32 V (2.95 dB, its wires at x2.71), under the 3.0 dB target; ss_bcs_hot
  reads 2.93 dB. Every crossing meets the 13 dB margin target for S21.
- Li resonates s2 within 5.26 to 5.56 GHz at every crossing (row interstage_at_band, 5.2 to 5.8).
- M1's Vds is at least 0.434 V at every crossing (0.319 V before the wider cascode).
- The core current after trim with no mismatch lies within +2.44% of its trim condition at every
  crossing (the fast, worst-case, 85 C crossing +3.80% before, now +1.55%): the replica's copy on
  its level shift (the cascode copy's headroom, above).
- The fast, worst-case, -40 C crossing has the least S11 margin: -11.2 dB in the row's band and
  -10.4 dB from 5.15 to 5.85 GHz (the 10 dB target holds).
- The trim ends at no rail: tb 7 to 9, tf 1 to 3.

## One extraction: capacitance only against resistance, at typical

The sign-off simulates only the core extracted with resistance since note 29. The one recorded
comparison of the two extractions of one layout (the layout of a6e7fad, before the replica's
redraw), at typical, from the clean-clone CI run of d92a998 (its results table: the rf bench on
each extraction, the model bench and core_dc):

| figure at typical | extracted, C only | extracted, R and C |
|---|---|---|
| NF at 5.5 GHz after trim | 2.29 dB | 2.36 dB |
| S21 at 5.5 GHz after trim | 14.9 dB | 14.2 dB |
| trimmed codes tb, tf | 9, 4 | 5, 3 |
| untrimmed core current | -3.8% (dc bench) | +9.0% (core_dc) |
| the model's NF (blocks from the C-only extraction) | 2.26 dB | - |

The capacitance-only netlist hid 0.07 dB of NF, 0.7 dB of S21 and, through the replica's wiring,
four codes of the bias trim.

## Schematic against extracted (review R5)

Run: `signoff sim signoff/wisla.toml rf noise_shares --corner typical --schematic` against the
same benches on the extracted core, the same MOS form (rfmode=0) and the same explicit gate
resistance (2.5 ohm) in both. Schematic: NF 2.47 dB, S21 14.8 dB, worst S11 -5.4 dB, trim at
tf = 7; extracted: NF 2.32 dB, S21 14.5 dB, worst S11 -13.8 dB, tf = 3. Lg and Ls are centred on
the extracted core, which adds 27 fF at g1 and 35 fF at rfg and 60 fF at dl (the drawn wiring
and the MIMs' plates): without them the schematic's input tunes high, its noise match is off (M1's
share of F - 1 rises from 0.127 to 0.181) and its tank sits high, so the schematic reads 0.15 dB
worse in NF than the circuit as drawn. Every binding figure in the README is from the extracted
core.

## The interstage inductor (the technique): the Li study

Run: `make li-study` at 9e0256e (benches/li_study.py, outside CI; its match searches Ls up to 4 nH,
since on this core the short and 1 nH cases' first measured Y predicted a second minimum at Ls 6 to
7 nH that the runs in place never confirmed, and the first run of the study swung between the two
until it failed), on the core extracted with resistance at each corner's wire scale, at typical and
slow_hot. Four cases, each on a copy of the cells with Li set, re-matched (the Lg and Ls with the
least worst S11 from 5.25 to 5.75 GHz, simulated in place until the prediction holds) and
re-trimmed as production does: a short, 1 nH, the Li that resonates the cascode node s2 (C_s2 with
M2's drain at AC ground, the rf bench's measure: 566.8 fF typical, 544.3 fF slow_hot) and the Li
that resonates M1's drain node d1 instead (C_d1 306.3 and 300.0 fF). Plot: doc/li_study.png.

| case | corner | Li | Lg, Ls | tb, tf | NF | S21 | worst S11 | \|Z_d1\| | least Re(Zin) | least K |
|---|---|---|---|---|---|---|---|---|---|---|
| short | typical | 1 pH | 3.19, 0.45 nH | 7, 1 | 2.83 dB | 15.0 dB | -18.0 dB | 63 ohm | 12.9 ohm | 8.2 |
| 1 nH | typical | 1.00 nH | 3.32, 0.85 nH | 8, 1 | 2.65 dB | 14.7 dB | -20.2 dB | 64 ohm | 6.1 ohm | 7.1 |
| resonant at s2 | typical | 1.48 nH | 3.37, 1.04 nH | 9, 2 | 2.63 dB | 14.4 dB | -24.5 dB | 71 ohm | 8.8 ohm | 7.2 |
| resonant at d1 | typical | 2.73 nH | 3.63, 2.38 nH | 14, 2 | 3.29 dB | 12.2 dB | -26.2 dB | **104 ohm** | 2.1 ohm | 6.9 |
| short | slow_hot | 1 pH | 3.26, 0.44 nH | 6, **0** | 3.59 dB | 13.2 dB | -19.1 dB | 62 ohm | 13.9 ohm | 10.1 |
| 1 nH | slow_hot | 1.00 nH | 3.38, 0.78 nH | 7, 1 | 3.31 dB | 12.9 dB | -24.7 dB | 61 ohm | 7.8 ohm | 9.4 |
| resonant at s2 | slow_hot | 1.54 nH | 3.43, 1.06 nH | 8, 1 | 3.32 dB | 12.6 dB | -26.9 dB | 71 ohm | 10.3 ohm | 8.9 |
| resonant at d1 | slow_hot | 2.79 nH | 3.68, 2.53 nH | 13, 1 | 4.19 dB | 10.3 dB | -25.1 dB | **103 ohm** | 2.1 ohm | 8.8 |

What the technique gives and costs, on this cascode: against a short, the resonant Li takes 0.20
dB (typical) and 0.27 dB (slow_hot) off NF, the share of M1's drain current and noise that s2's
567 fF no longer leaks to ground (the model's closed forms print that leak with and without Li), and costs 0.6 dB of S21 (the larger Ls that the match then wants). Against
1 nH it gives no more NF (-0.02 and +0.01 dB) and costs 0.3 dB of S21: most of the leak is already
tuned out at 1 nH. The design keeps Li 1.55 nH, where the resonance lies in the band at every corner
(row interstage_at_band) and |Z_d1| stays at 71 ohm, under its 80 ohm bound.

Why d1's resonance is not used (the res_d1 case, run above): it needs 2.73 to 2.79 nH, puts |Z_d1| at
103 to 104 ohm, over the bound that keeps Cgd1's Miller share small, and with it the input wants Ls
2.4 to 2.5 nH and the bias trim tb 13 to 14 (near the DAC's top); NF is 0.66 dB (typical) and 0.87 dB
(slow_hot) over the s2 case and S21 2.2 to 2.3 dB under it, 10.3 dB at slow_hot, under the 11 dB
row. Its least Re(Zin) falls to 2.1 ohm, still positive: stable here, K 6.9 or more.

How sharp the resonance is: M2's source conductance (about 39 mS at typical against the node's
19.6 mS of susceptance) loads s2 to a Q near 0.5, so the resonance is broad. The fresh reading of the
change (design review, Y2; its own deck, 1 A into d1 with dl at AC ground, typical) found the current
into M2's channel peaking at 4.0 to 4.4 GHz whatever Li is, and at 5.5 GHz 0.919 of the injected
current with Li 1.55 nH, 0.855 with 1 nH and 0.689 with a short: the resonant Li passes a third more
of M1's drain current into M2 at the band than a short does, which is the technique's NF above.

The study's match is not the design's: for the least worst S11 it puts Ls at 1.04 nH in the
resonant case (S11 -24.5 dB), where the design's Lg 3.24 and Ls 0.7 nH (cells/wisla.spice) read NF
2.35 dB, S21 15.55 dB and S11 -14.5 dB at typical (rf bench, the same extraction): a lighter
degeneration that buys 0.28 dB of NF and 1.2 dB of S21 with S11 still 4.5 dB inside its -10 dB
target. The study compares the cases under one rule; its figures are not the product's.

Earlier record: on the 120 um cascode (schematic; s2 98 fF, so the resonant Li was 8.5 nH) no Li that
resonated the node met the rows. Three attempts, each one knob (M2 twice as wide, 240 um; the core
current at 4.5 mA; M1 160 um), read at best S21 10.9 dB, |Z_d1| 163 ohm and NF 3.00 dB. The fix was
the cascode wide enough that s2 holds about 550 fF (failures 36 and 37), so that the resonant Li is
small enough to keep M1's drain impedance under its bound.

## The model against the transistors

The model's blocks are cut from the core extracted with resistance at the corner's wire scale, each
with the wires that carry its own current (failures 33 and 41). Run: the model bench at each corner
alone (`signoff sim signoff/wisla.toml model --corner C -j 1 --samples 0`, the layout of 5b6656e with
the block fixes of failure 41) and noise_shares at typical. NF and S21 at 5.5 GHz after trim:

| corner | NF, model | NF, transistors | model_nf | S21, model | S21, transistors | NF; S21, closed forms |
|---|---|---|---|---|---|---|
| typical | 2.401 dB | 2.352 dB | +0.050 dB | 15.57 dB | 15.53 dB | 2.03 dB; 17.8 dB |
| slow_hot | 3.075 dB | 2.991 dB | +0.085 dB | 13.81 dB | 13.79 dB | 2.61 dB; 15.2 dB |
| slow_cold | 1.884 dB | 1.834 dB | +0.050 dB | 16.17 dB | 16.11 dB | 1.54 dB; 18.4 dB |
| fast_cold | 1.853 dB | 1.817 dB | +0.036 dB | 16.53 dB | 16.32 dB | 1.52 dB; 19.8 dB |
| ss_bcs_hot | 2.995 dB | 2.933 dB | +0.062 dB | 13.60 dB | 13.58 dB | 2.58 dB; 15.4 dB |

Shares of F - 1 at typical, model (total 0.738) and the transistors' .noise (noise_shares, 0.719):
Lg 0.232 and 0.232, M2 0.192 and 0.169, M1 0.141 and 0.145, Ld 0.056 and 0.055, buffer 0.035 and
0.035, Rsh 0.023 and 0.023, Ls 0.018 and 0.018, Li 0.016 and 0.016, Cin's route 0.008 and 0.005,
Rg 0.006 and 0.006, Rb 0.006 and 0.006, the bank 0.003 and 0.004, vcas 0.002 and 0.001; the wire
resistors 0.018 of the transistors' F - 1, counted in the groups that hold them. The model's excess
is in M2's term (+0.023), which the 480 um cascode made the second share; not traced by a run. The
model takes M2's short-circuit drain noise from its block with its source at AC ground and carries it
through the network; what of the transistors' M2 noise returns through the s2 node's own loss is one
candidate, not checked. Within the row (0.5 dB) at every corner.

The closed forms (python/wisla/model.py's header, printed beside the solved figures) are the
textbook stage's and read 0.35 to 0.46 dB under the network's NF and 1.4 to 3.3 dB over its S21:
their Re(Zin) = wT Ls + losses is 103 ohm at typical, where the network's is 44 ohm, since Cgd1's
share through the resonant Li at M1's drain is not in them; the network's input reactance is also
flat over the band (the model at typical: -9.1, +2.5, +4.0, +3.1, +10.5 ohm at 5.0, 5.25, 5.5, 5.75
and 6.0 GHz), so the slope Q that the bench prints (input_q, -0.24 to -0.43) is not a series loop's
(the closed form's 1.36). The closed forms' cascode transfer T (the share of M1's drain current
that reaches M2's channel) reads 1.07 with Li 1.55 nH and 0.83 with Li = 0 at typical: Li raises it,
as the fresh reading's deck found (0.92 against 0.69 at the band, design review Y2). Model parameters at each corner: the
bench's run folder, model_parameters.json.

## Noise shares (R4, R10)

Run: the noise_shares bench at typical (`signoff sim signoff/wisla.toml noise_shares --corner typical
-j 1 --samples 0`, the layout of 5b6656e with the block fixes of failure 41; a one-point .noise at
5.5 GHz, each device's output density referred to the input by the run's gain, at the trimmed codes),
on the core extracted with resistance: F - 1 0.719 (NF 2.352 dB): Lg 0.232, M2 0.169, M1 0.145, Ld
0.055, the buffer 0.035, Rsh 0.023, Ls 0.018, Li 0.016, M1's gate element 0.006, Rb 0.006 (its kit
resistor alone 0.0062), Cin's route 0.005, the bank 0.004, the bias (vb1, vbsf, vcas) 0.002, vcas's
route 0.001, the rest of the core 0.001; the wire resistors, each counted with the block that holds
it, 0.018 in all. The 480 um cascode's drain noise is now the second share (0.104 at 120 um). Rb's
share at every corner is in the README's results table (row rb_noise, at most 0.03). The kit's rhigh
(Rb) and rppd (Rsh) make thermal noise in .noise: the bench fails if either resistor itself shows
none (its group's wires are not counted for that).
