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
| `benches/` | the command benches that signoff runs (rf, dc, iip3, function, kick, codes, noise_shares, startup and model on the whole circuit; core_dc and rules on the core), their shared board (`fixture.py`), the crossings' configuration (`crossings/`, `make crossings`), the model's trim maps (`model_maps.py` and `maps/`, `make model-maps`), the datasheet's plots and table (`datasheet_plots.py`, `datasheet_table.py`), the interstage inductor study (`li_study.py`, `make li-study`) and the block benches of bias_dac and cap_bank (`blocks/`, `make blocks`); all but the first run outside CI |
| `python/wisla/` | measurement and trim code: ngspice raw files, S-parameters from two .ac runs, Touchstone, NF at 290 K, noise shares, Rollett K and delta, the S21 peak fit, the production trim, IIP3, step responses, and the two layout rules measured on the GDS; the noise and gain model (`model.py`) and the blocks it cuts from the extracted core (`blocks.py`) |
| `tests/` | the measurement code's tests (pytest), their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `wisla.toml` (the whole LNA, kind models, on the extracted core), `wisla_core.toml` (the drawn core, kind analog: DRC, LVS, extraction, the core's own rows), the locked limits `wisla.limits.toml`, and `pending` |
| `doc/` | `datasheet.md`; `design-notes.md` (each design failure with cause and fix; the crossings; schematic against extracted; the Li study; the model against the transistors; noise shares), `design_review.rst` (the review table: every finding, its failing case, severity, fix and the run that covers it); the plots `sparams.png`, `nf.png`, `trim_maps.png`, `layout.png`, `li_study.png`; `records/` (the trim maps and noise parameters from `make model-maps`) |

An integrator's view: the netlist is `cells/wisla.spice` with the cells it instantiates, and the
extracted core is build/extracted/wisla_core.spice after `signoff extract signoff/wisla_core.toml
wisla_core`; the rf bench writes Touchstone data (`wisla_CORNER.s2p`, trimmed codes) into its run
folder. Trim codes are pins, static CMOS levels from the SoC's register file; iref is 50 uA from
vdd into the pin, brought up after the supply (the start-up bench's order). The default
(untrimmed) codes are tb = 8 and tf = 4; production trims at 27 C and 1.2 V (bias code nearest
3.0 mA at vdd_rf, then the bank code whose S21 peak lies nearest 5.5 GHz) and the codes are held.

## Results

The datasheet (doc/datasheet.md) gives the pins, operating conditions, every figure with its
source and run, the trim procedure and maps, the noise parameters, the curves and the drawn core.
The table below is the same as the datasheet's, generated by benches/datasheet_table.py from the
figures that the whole CI run printed (signoff's run folders build/signoff/wisla and
build/signoff/wisla_core). Each row names its source: **extracted** (the transistors, with the
drawn core's extracted netlist) or **model** (the noise and gain model beside them). The
corners: typical (tt, 27 C, 1.2 V), slow_hot (ss, wcs passives, 85 C, 1.08 V), slow_cold (ss,
wcs, -40 C, 1.08 V), fast_cold (ff, bcs, -40 C, 1.32 V) and the kept crossing ss_bcs_hot (ss, bcs
passives, 85 C, 1.08 V).

<!-- results table: generated by benches/datasheet_table.py; do not edit by hand -->
From the clean-clone CI run (bash .ci/run, empty HOME) of commit f097075 on 2026-12-24. 'extracted': the transistors with the drawn core's extracted netlist; 'model': python/wisla/model.py with its parameters from that corner's block simulations (the model bench). MOS form rfmode=0, M1's gate resistance 2.5 ohm as an element.

| figure (limit) | source | typical | slow_hot | slow_cold | fast_cold | ss_bcs_hot |
|---|---|---|---|---|---|---|
| NF at 5.5 GHz, 290 K source, after trim (at most 3.8 dB) | extracted | 2.32 dB | 2.74 dB | 1.81 dB | 1.88 dB | 2.86 dB |
| NF at 5.5 GHz, the model | model | 2.28 dB | 2.70 dB | 1.78 dB | 1.84 dB | 2.81 dB |
| model minus transistors (model_nf, within 0.5 dB) | model, extracted | -0.041 dB | -0.045 dB | -0.032 dB | -0.035 dB | -0.051 dB |
| NF at 5.5 GHz, untrimmed codes | extracted | 2.32 dB | 2.78 dB | 1.83 dB | 1.86 dB | 2.86 dB |
| S21 at 5.5 GHz, after trim (at least 11 dB) | extracted | 14.5 dB | 13.9 dB | 15.3 dB | 14.5 dB | 12.6 dB |
| S21 at 5.5 GHz, the model | model | 14.6 dB | 14.0 dB | 15.4 dB | 14.6 dB | 12.7 dB |
| worst S11, 5.25 to 5.75 GHz, trimmed and untrimmed (at most -8 dB) | extracted | -13.8 dB | -13.3 dB | -13.7 dB | -13.3 dB | -12.5 dB |
| worst S11, 5.15 to 5.85 GHz (stretch, at most -10 dB) | extracted | -11.9 dB | -11.5 dB | -12.0 dB | -12.1 dB | -10.8 dB |
| worst S22, 5.25 to 5.75 GHz, trimmed (no row) | extracted | -7.0 dB | -8.0 dB | -6.9 dB | -6.3 dB | -7.6 dB |
| S21 peak from 5.5 GHz: trimmed (at most 200 MHz); untrimmed | extracted | 5; 60 MHz | 5; 205 MHz | 10; 201 MHz | 10; 85 MHz | 8; 85 MHz |
| least Rollett K, 0.1 to 20 GHz, five code pairs (above 1) | extracted | 25.1 | 27.2 | 26.9 | 25.9 | 29.8 |
| greatest \|delta\| (below 1) | extracted | 0.9949 | 0.9939 | 0.9949 | 0.9955 | 0.9943 |
| whole circuit's gain, -40 dBm tone, transient (at least 11 dB) | extracted | 14.5 dB | 13.9 dB | 15.3 dB | 14.5 dB | 12.6 dB |
| IIP3, two tones at 5.49 and 5.51 GHz (at least -12 dBm, typical) | extracted | -8.0 dBm | - | - | - | - |
| supply power after trim, reference included (at most 14 mW at typical) | extracted | 10.45 mW | 8.81 mW | 8.86 mW | 11.77 mW | 8.80 mW |
| trimmed codes tb, tf | extracted | 8, 3 | 8, 1 | 8, 1 | 7, 6 | 8, 6 |
| core current against 3.0 mA after trim, nominal; untrimmed (tb 8) | extracted | +1.1; +1.1 % | -0.2; -0.2 % | -1.5; -1.5 % | -0.9; +1.9 % | -0.9; -0.9 % |
| core current after trim, 30 fixed seeds (within 4%) | extracted | - | -2.3 to +0.7 % | -3.3 to -0.3 % | -1.2 to +1.7 % | - |
| core current untrimmed, the same seeds | extracted | - | -4.1 to +3.7 % | -5.9 to +3.2 % | -2.6 to +7.0 % | - |
| core current untrimmed, the core alone (within the DAC's 20%) | extracted | +1.1 % | -0.2 % | -1.5 % | +1.9 % | - |
| M1's Vds after trim (at least 0.3 V) | extracted | 0.42 V | 0.37 V | 0.32 V | 0.43 V | 0.37 V |
| Rb's share of F - 1 (at most 0.03) | extracted | 0.009 | 0.010 | 0.005 | 0.008 | 0.015 |
| input Q of the match | model | 1.47 | 1.46 | 1.48 | 1.47 | 1.47 |
| Fmin at 5.5 GHz | model | 1.97 dB | 2.38 dB | 1.52 dB | 1.59 dB | 2.51 dB |
| Rn | model | 22.2 ohm | 27.0 ohm | 16.7 ohm | 17.0 ohm | 27.8 ohm |
| optimum source reflection (50 ohm) | model | 0.34 at 10 deg | 0.33 at 12 deg | 0.35 at 9 deg | 0.34 at 8 deg | 0.31 at 14 deg |

The model's column beside the extracted one, at 5.5 GHz after trim:

| corner | NF, extracted | NF, model | model minus extracted | S21, extracted | S21, model | input Q, model |
|---|---|---|---|---|---|---|
| typical | 2.32 dB | 2.28 dB | -0.041 dB | 14.5 dB | 14.6 dB | 1.47 |
| slow_hot | 2.74 dB | 2.70 dB | -0.045 dB | 13.9 dB | 14.0 dB | 1.46 |
| slow_cold | 1.81 dB | 1.78 dB | -0.032 dB | 15.3 dB | 15.4 dB | 1.48 |
| fast_cold | 1.88 dB | 1.84 dB | -0.035 dB | 14.5 dB | 14.6 dB | 1.47 |
| ss_bcs_hot | 2.86 dB | 2.81 dB | -0.051 dB | 12.6 dB | 12.7 dB | 1.47 |
<!-- end of results table -->

In that run `signoff run signoff/wisla.toml` ended **SIGNOFF PASS** (31 rows at their corners and
samples, the model's row model_nf among them, and both planted circuit faults caught: the DAC's
swapped bits by dac_steps, and Rb drawn as rppd by rb_noise, 0.039 to 0.070 of F - 1 against 0.03),
and `signoff run signoff/wisla_core.toml` ended **SIGNOFF PASS** (DRC, LVS, extraction, the core's
rows, and the layout fault, the dl pin strap dropped on s2, caught by LVS). The DAC spans -20.6 to
-21.0% and +20.1 to +20.8% about its middle over the five corners (rows at least 20% each way), the
bank +5.1 to +5.8% and -3.7 to -4.2% of tank frequency; after a power-up with the reference
arriving last, the core current settles within 1% in 0.65 to 1.14 us, and a 5% reference step
shows no overshoot. The core's rule margins: LU.b 12.3 um, wide-metal spaces 1.29 um (Metal1),
0.06 um (Metal2 to 5), 0.40 um (the 10 um rule); no TopMetal2 is drawn. Two items stay open in
`signoff/pending`, each after three recorded attempts with its best figure: a Li that resonates
the cascode node at the band, and the core current at the crossing of fast MOS with worst-case
passives at 85 C and 1.32 V (+3.1% after trim, nominal). The crossings (`make crossings`), the Li
study, the model against the transistors, the review table and the design failures are in
`doc/`.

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
The whole of CI (`bash .ci/run`) took 34 minutes (2043 s) on this 8-core machine in the clean clone of the results' run, with
another checkout's sign-off run taking two of the cores for most of that time; the earlier runs,
without the model bench and the second circuit fault and with the machine to themselves, took 27
to 29.
Outside CI: `make crossings`, `make li-study`, `make blocks`, `make doc/layout.png`, `make
model-maps` (the model's trim maps and noise parameters, recorded in doc/records/, and
doc/trim_maps.png), `make touchstone` (the rf bench at every corner; Touchstone and NF files in
build/touchstone/) and then `make plots` (doc/sparams.png, doc/nf.png). After a whole run, the
results tables of the datasheet and of this page are written by `python3
benches/datasheet_table.py build/signoff/wisla build/signoff/wisla_core "RUN" doc/datasheet.md
README.md`.
