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
                            Ld 1.2 nH                              |
                            |                             +------ Msf 96 um (source follower)
                    dl  ----+------+-----------+----------|        |
                            |      |           |          |        +-- Cout 2 pF --> rfout
                          Rsh   cap_bank    M2 120 um     |        |
                       250 ohm  tf[2:0]     gate = vcas   |     Mtail 80 um <-- vbsf
                                               | s2
                                               Li 1.0 nH  (interstage)
                                               | d1
 rfin --Lg 3.85n--Rg 2.5--> rfg --Cin 2 pF-- g1 -- M1 100 um
                                        |           | s1
                                    Rb 46 kohm      Ls 0.6 nH --> vss
                                        |
       vb1, vcas <-- bias_dac (iref 50 uA, tb[3:0]): cascoded 1:5 replica of M1 and M2;
                     vcas from a shunt level-shifted by two NMOS gate voltages
```

Lg, Ls, Li and Ld are lumped inductors with a Q of 10 at 5.5 GHz (`cells/ind_q10.spice`), outside
the drawn core; M1's gate resistance (Rg, 2.5 ohm, computed from the drawn gate) is an explicit
element beside them, since every NF and S figure uses the MOS form rfmode=0 and the extraction is
capacitance only. Everything else is the drawn core `wisla_core`.

![layout of wisla_core](doc/layout.png)

The drawn core (`layout/wisla_core.py`, the kit's PCells joined by straight metal): 200 x 150 um,
30 000 um^2; wiring capacitance 2430 fF (signoff's figure wisla_core.wiring_fF); 175 devices of
the netlist, 594 in the extraction (every finger and dummy). Of the extraction, 27 fF land on g1,
36 fF on rfg, 19 fF on d1, 22 fF on s2, 60 fF on dl and 54 fF on rfout (`signoff extract`, the capacitors
on each net summed).

## What is in it

| path | what |
|---|---|
| `cells/` | SPICE written by hand, one block a file (bias_dac's repeated unit lines were first typed out by a throwaway script): `lna_stage`, `bias_dac`, `cap_bank`, `sf_buffer`, the core `wisla_core`, `ind_q10` and the top `wisla` (pins: rfin rfout vdd_rf vdd vss iref tb0..tb3 tf0..tf2) |
| `layout/` | `wisla_core.py`, the KLayout script that draws the core from the kit's PCells (`make layout` writes build/gds/wisla_core.gds; the GDS is never committed), and `plot.py`, which draws doc/layout.png from it |
| `benches/` | the command benches that signoff runs (rf, dc, iip3, function, kick, codes, noise_shares, startup on the whole circuit; core_dc and rules on the core), their shared board (`fixture.py`), the crossings' configuration (`crossings/`, `make crossings`), the interstage inductor study (`li_study.py`, `make li-study`) and the block benches of bias_dac and cap_bank (`blocks/`, `make blocks`); the last three run outside CI |
| `python/wisla/` | measurement and trim code: ngspice raw files, S-parameters from two .ac runs, Touchstone, NF at 290 K, noise shares, Rollett K and delta, the S21 peak fit, the production trim, IIP3, step responses, and the two layout rules measured on the GDS |
| `tests/` | the measurement code's tests (pytest), their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `wisla.toml` (the whole LNA, kind models, on the extracted core), `wisla_core.toml` (the drawn core, kind analog: DRC, LVS, extraction, the core's own rows), the locked limits `wisla.limits.toml`, and `pending` |
| `doc/` | `design-notes.md` (each design failure with cause and fix; the crossings; schematic against extracted; the Li study; noise shares), `design_review.rst` (the review table: every finding, its failing case, severity, fix and the run that covers it), `layout.png`, `li_study.png` |

An integrator's view: the netlist is `cells/wisla.spice` with the cells it instantiates, and the
extracted core is build/extracted/wisla_core.spice after `signoff extract signoff/wisla_core.toml
wisla_core`; the rf bench writes Touchstone data (`wisla_CORNER.s2p`, trimmed codes) into its run
folder. Trim codes are pins, static CMOS levels from the SoC's register file; iref is 50 uA from
vdd into the pin, brought up after the supply (the start-up bench's order). The default
(untrimmed) codes are tb = 8 and tf = 4; production trims at 27 C and 1.2 V (bias code nearest
3.0 mA at vdd_rf, then the bank code whose S21 peak lies nearest 5.5 GHz) and the codes are held.

## Results

Every figure below is from the **extracted core** (the drawn core's capacitance extraction
inside the top level with the lumped inductors; MOS form rfmode=0, M1's gate resistance 2.5 ohm),
after the production trim, from `bash .ci/run` (`signoff run signoff/wisla.toml` whole) in a
clean clone of commit dbdbce9, and again at d0df179 (later commits change comments,
documentation, `make typical`'s bench list and how the Li study builds its decks), which printed
every figure equal (signoff's values.csv of the two runs compared line by line). The
corners: typical (tt, 27 C, 1.2 V), slow_hot (ss, wcs passives, 85 C, 1.08 V), slow_cold (ss,
wcs, -40 C, 1.08 V), fast_cold (ff, bcs, -40 C, 1.32 V) and the kept crossing ss_bcs_hot (ss, bcs
passives, 85 C, 1.08 V).

| figure (row, limit) | typical | slow_hot | slow_cold | fast_cold | ss_bcs_hot |
|---|---|---|---|---|---|
| NF at 5.5 GHz, 290 K source (nf, at most 3.8 dB) | 2.32 dB | 2.74 dB | 1.81 dB | 1.88 dB | 2.86 dB |
| S21 at 5.5 GHz (s21, at least 11 dB) | 14.5 dB | 13.9 dB | 15.3 dB | 14.5 dB | 12.6 dB |
| worst S11, 5.25 to 5.75 GHz, trimmed and untrimmed codes (s11, at most -8 dB) | -13.8 dB | -13.3 dB | -13.7 dB | -13.3 dB | -12.5 dB |
| worst S11, 5.15 to 5.85 GHz (stretch, at most -10 dB) | -11.9 dB | -11.5 dB | -12.0 dB | -12.1 dB | -10.8 dB |
| S21 peak from 5.5 GHz after trim (peak, at most 200 MHz); untrimmed | 5 MHz; 60 MHz | 5; 205 MHz | 10; 201 MHz | 10; 85 MHz | 8; 85 MHz |
| least Rollett K, 0.1 to 20 GHz, five code pairs (above 1) | 25.1 | 27.2 | 26.9 | 25.9 | 29.8 |
| greatest \|delta\| (below 1) | 0.9949 | 0.9939 | 0.9949 | 0.9955 | 0.9943 |
| trimmed codes tb, tf (rows: tb 1 to 14, tf 1 to 6) | 8, 3 | 8, 1 | 8, 1 | 7, 6 | 8, 6 |
| core current after trim, nominal; untrimmed (tb 8) | +1.1%; +1.1% | -0.2%; -0.2% | -1.5%; -1.5% | -0.9%; +1.9% | -0.9%; -0.9% |
| core current after trim, 30 fixed seeds (core_current, within 4%); untrimmed | | -2.3 to +0.7%; -4.1 to +3.7% | **-3.3** to -0.3%; -5.9 to +3.2% | -1.2 to +1.7%; -2.6 to +7.0% | |
| M1's Vds at the trimmed code (m1_headroom, at least 0.3 V) | 0.42 V | 0.37 V | 0.32 V | 0.43 V | 0.37 V |
| \|Z_d1\| in band, worst (zd1, at most 80 ohm) | 57 ohm | 59 ohm | 55 ohm | 55 ohm | 58 ohm |
| whole circuit's gain, -40 dBm tone, transient (function, at least 11 dB) | 14.5 dB | 13.9 dB | 15.3 dB | 14.5 dB | 12.6 dB |
| Rb's share of F - 1 (rb_noise, at most 0.03) | 0.009 | 0.010 | 0.005 | 0.008 | 0.015 |

At typical alone: IIP3 -8.0 dBm at -30 dBm a tone (-8.2 dBm at -25 dBm, IM3 slope 3.02; row at
least -12 dBm); supply power 10.45 mW with the reference current (row at most 14 mW); NF 2.32 dB
against the 3.0 dB stretch row. The DAC spans -20.6 to -21.0% and +20.1 to +20.8% about its middle
(rows at least 20% each way), the bank +5.1 to +5.8% and -3.7 to -4.2% of tank frequency; after a
power-up with the reference arriving last, the core current settles within 1% in 0.65 to 1.14 us
and a 5% reference step shows no overshoot. The core's own configuration (`signoff run
signoff/wisla_core.toml`) passes DRC, LVS and its rows: the untrimmed core current -1.5% to +1.9%
of 3.0 mA over the four corners (within the DAC's reach), LU.b margin 12.3 um, and the wide-metal
space margins 1.29 um (Metal1), 0.06 um (Metal2 to 5), 0.40 um (the 10 um rule); no TopMetal2 is
drawn. Signoff's verdict on the whole LNA is SIGNOFF OPEN: the model's row (model_nf) and the items
in `signoff/pending` are not met or not built: the noise and gain model, its fault and the
datasheet; a Li that resonates the cascode node at the band (three attempts, none meets the rows:
design notes); and the core current at the crossing of fast MOS with worst-case passives at 85 C
and 1.32 V (+3.1% after trim, nominal). The crossings (`make crossings`), the Li study, the review
table and the design failures are in `doc/`.

## Running it

It needs the sign-off command `signoff` (installed on the design machine, `signoff help`), ngspice
45, KLayout, Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with the packages
of `requirements.txt`. `signoff run` is the project's sign-off; its last line is the verdict, and
only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`).

The main job, every bench at typical with its table:

    make setup typical

The tests, the measurement code's tests and then `signoff run` on every configuration in signoff/
(this is what CI runs; it draws the core first):

    make setup check

One bench at one corner while working: `signoff sim signoff/wisla.toml rf --corner slow_hot`.
The whole of CI (`bash .ci/run`) took 29 minutes on this 8-core machine in a clean clone.
Outside CI: `make crossings`, `make li-study`, `make blocks`, `make doc/layout.png`.
