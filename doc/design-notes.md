# Wisla: design notes

Each design failure met while building the LNA, with its cause and its fix, and the recorded runs
that the plan asks for. Figures are from the schematic (MOS form rfmode=0, M1's gate resistance an
explicit 0.81 ohm), simulated in ngspice 45 on the IHP SG13G2 kit's models; each names its run.
Nothing here is from an extracted layout yet: the core is not drawn.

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

## The interstage inductor, with and without (the technique)

Runs: `signoff sim signoff/wisla.toml rf --corner typical` on the design as it stands, and on a
copy with Li replaced by a short (1 pH) and the input re-centred (Lg 4.9 nH, Ls 0.15 nH: S11 -14.3
dB worst in band, against -13.6 dB with Li). Both trimmed, schematic, typical:

| | NF at 5.5 GHz | S21 at 5.5 GHz | worst \|Z_d1\| in band | least Re(Zin) to 20 GHz |
|---|---|---|---|---|
| with Li = 1.0 nH (Lg 4.7, Ls 0.5 nH) | 2.37 dB | 13.15 dB | 50.5 ohm | 17.8 ohm |
| Li shorted (Lg 4.9, Ls 0.15 nH) | 2.35 dB | 13.57 dB | 37.9 ohm | 21.1 ohm |

At this sizing the inductor does not pay for itself: NF is 0.03 dB worse and S21 0.4 dB lower with
it. Reading: the cascode node here holds about 150 fF against a gm2 near 45 mS, so the current that
leaks through it at 5.5 GHz is a few percent, and the inductance that would resonate it (about
5 nH) breaks the |Z_d1| bound of 80 ohm that the design review set (R1). Under that bound, Li adds
an inductive drain load whose Miller share the input must pay for with a larger Ls. The technique
stays in the circuit, as the specification asks; whether a wider cascode (more node capacitance,
more for Li to resonate, lower Vgs2 for M1's headroom) makes it pay is open work for the corner
phase, and stands as an open row in docs/review.md (R1).

## Noise shares (R4, R10)

Run: `signoff sim signoff/wisla.toml noise_shares --corner typical` (a .noise over 5.49 to 5.51
GHz with the per-device summary, trimmed codes). Shares of F - 1 = 0.729 (NF 2.38 dB): Lg 0.336,
M1 0.114, Rsh 0.075, M2 0.062, buffer 0.054, Ld 0.032, Ls 0.017, M1's gate resistance 0.017,
Rb 0.012, Li 0.006, bank 0.002, bias (vb1, vbsf, vcas) 0.0001, the board's trim-pin drivers 0.001.
The kit's rhigh (Rb) and rppd (Rsh) make thermal noise in .noise: the bench fails if either shows
none. The same bench at the other corners (`--corner slow_hot`, `slow_cold`, `fast_cold`) gives
F - 1 of 0.92 at slow_hot (Lg 0.401, M1 0.151, Rsh 0.093, M2 0.083, buffer 0.077, Rb 0.014) and
about 0.60 at the cold corners. CI runs it at every corner through the project's row rb_noise
(Rb's share at most 0.03, the plan's budget).
