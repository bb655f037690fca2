# Wisla

Wisla is a trimmed 5.5 GHz low-noise amplifier hard IP for the receive path of a dual-band WLAN
SoC: single-ended, 50 ohm in and out, on IHP SG13G2 with sg13_lv MOS only, for a 1.08 to 1.32 V
supply from -40 to 85 C. Its input stage is an inductively degenerated common-source cascode with
a series inductor (Li) between the input device's drain and the cascode's source. A current-mirror
bias with a 4-bit trim DAC (+-20%) and a 3-bit MIM bank on the drain tank (+-5% in frequency) are
set by production trim; a source follower drives 50 ohm.

```
                          vdd_rf                                  vdd
                            |                                      |
                            Ld 1.0 nH                              |
                            |                             +------ Msf 96 um (source follower)
                    dl  ----+------+-----------+----------|        |
                            |      |           |          |        +-- Cout 2 pF --> rfout
                          Rsh   cap_bank    M2 120 um     |        |
                       150 ohm  tf[2:0]     gate = vcas   |     Mtail 80 um <-- vbsf
                                               | s2
                                               Li 1.0 nH  (interstage)
                                               | d1
 rfin --Lg 4.7n--Rg--> rfg --Cin 2 pF-- g1 ---- M1 100 um
                                   |           | s1
                               Rb 46 kohm      Ls 0.5 nH --> vss
                                   |
                vb1 <-- bias_dac (iref 50 uA, tb[3:0]): cascoded 1:5 replica of M1 and M2
```

Lg, Ls, Li and Ld are lumped inductors with a Q of 10 at 5.5 GHz (`cells/ind_q10.spice`), outside
the drawn core; M1's gate resistance (Rg, 0.81 ohm) is an explicit element beside them, since every
NF and S figure uses the MOS form rfmode=0. Everything else is `wisla_core`.

## What is in it

| path | what |
|---|---|
| `cells/` | SPICE written by hand, one block a file (bias_dac's repeated unit lines were first typed out by a throwaway script): `lna_stage`, `bias_dac`, `cap_bank`, `sf_buffer`, the core `wisla_core`, `ind_q10` and the top `wisla` (pins: rfin rfout vdd_rf vdd vss iref tb0..tb3 tf0..tf2) |
| `benches/` | the command benches that signoff runs (rf, dc, iip3, function, kick, codes, noise_shares), their shared board (`fixture.py`), and the block benches of bias_dac and cap_bank (`blocks/`, run by `make blocks`, outside CI) |
| `python/wisla/` | measurement and trim code: ngspice raw files, S-parameters from two .ac runs, Touchstone, NF at 290 K, Rollett K and delta, the S21 peak fit, the production trim, IIP3 |
| `tests/` | the measurement code's tests (pytest), their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `wisla.toml` (the sign-off configuration), the locked limits `wisla.limits.toml`, and `pending` |
| `docs/` | `design-notes.md` (each design failure with cause and fix, the Li comparison, noise shares), `review.md` (the review findings and where each is shown) |

An integrator's view: the netlist is `cells/wisla.spice` with the cells it instantiates; the rf
bench writes Touchstone data (`wisla_CORNER.s2p`, trimmed codes) into its run folder. Trim codes are
pins, static CMOS levels from the SoC's register file; iref is 50 uA from vdd into the pin. The
default (untrimmed) codes are tb = 8 and tf = 4; production trims at 27 C and 1.2 V (bias code
nearest 3.0 mA at vdd_rf, then the bank code whose S21 peak lies nearest 5.5 GHz).

## Results at typical

Every figure below is from the schematic (no layout is drawn yet), with estimated wire loads, MOS
form rfmode=0, at the typical corner (tt, 27 C, 1.2 V) after trim (tb = 9, tf = 4), from
`signoff sim signoff/wisla.toml BENCH --corner typical` run on the committed design.

| row | figure | limit | bench |
|---|---|---|---|
| nf | 2.38 dB | at most 3.8 dB | rf |
| nf_typical_stretch | 2.38 dB | at most 3.0 dB (stretch) | rf |
| s21 | 13.1 dB | at least 11 dB | rf |
| s11 (5.25 to 5.75 GHz, trimmed and default codes) | -13.5 dB | at most -8 dB | rf |
| s11_wide_stretch (5.15 to 5.85 GHz) | -11.2 dB | at most -10 dB (stretch) | rf |
| peak (S21 peak from 5.5 GHz) | 21 MHz (untrimmed 20 MHz) | at most 200 MHz | rf |
| rollett_k, rollett_delta (0.1 to 20 GHz, five code pairs) | K 57.0, \|delta\| 0.9948 | K above 1, \|delta\| below 1 | rf |
| core_current (after trim) | +0.65% (untrimmed -1.7%) | within 4% (judged at slow and fast corners, 30 seeds) | dc |
| power | 10.7 mW | at most 14 mW | dc |
| iip3 (two tones at 5.49 and 5.51 GHz, -30 dBm each) | -7.1 dBm | at least -12 dBm | iip3 |
| function_typical (a -40 dBm tone, transient) | 13.1 dB | at least 11 dB | function |
| model_nf | not built | within 0.5 dB | model (pending) |

Project rows at typical: worst |Z_d1| in band 50.6 ohm (at most 80), least Re(Zin) into the core
17.9 ohm (above 0), M1's Vds 0.53 V (at least 0.3), ring ratio after an input edge 3.5e-6 (at most
0.1), DAC span -18.2% / +18.0% with steps 0.99 to 1.01 of their mean, bank reach +6.0% / -5.1%.

At the other corners (same benches, schematic): NF 2.82 dB at slow_hot, 1.88 dB at slow_cold,
1.91 dB at fast_cold; S21 12.4, 13.8 and 13.2 dB; S11 at most -12.5 dB; the peak within 37 MHz
after trim; the core current after trim from -3.5% (slow_cold) to +2.6% (fast_cold) over 30 seeds
at each of the three mismatch corners. Open items stand in `signoff/pending`.

## Running it

It needs the sign-off command `signoff` (installed on the design machine, `signoff help`), ngspice
45, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with the packages of `requirements.txt`.
`signoff run` is the project's sign-off; its last line is the verdict, and only **SIGNOFF PASS** is
signed off (SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`).

The main job, every bench at typical with its table:

    make setup typical

The tests, the measurement code's tests and then `signoff run` on every configuration in signoff/
(this is what CI runs):

    make setup check

One bench at one corner while working: `signoff sim signoff/wisla.toml rf --corner slow_hot`.
