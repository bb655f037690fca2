# Wisla

Wisla is a trimmed 5.5 GHz low-noise amplifier hard IP for the receive path of a dual-band WLAN
SoC: single-ended, 50 ohm in and out, on IHP SG13G2 with sg13_lv MOS only, for a 1.08 to 1.32 V
supply from -40 to 85 C. Its input stage is an inductively degenerated common-source cascode with
a series inductor (Li) between the input device's drain and the cascode's source. A current-mirror
bias with a 4-bit trim DAC (+-20%) and a 3-bit MIM bank on the drain tank (+4.3 to +5.5% and -4.1 to -5.2% in frequency from its
default code, short of the +-5% asked: signoff/pending) are
set by production trim; a source follower drives 50 ohm.

```
                          vdd_rf                                  vdd
                            |                                      |
                            Ld 1.08 nH                             |
                            |                             +------ Msf 96 um (source follower)
                    dl  ----+------+-----------+----------|        |
                            |      |           |          |        +-- Cout 2 pF --> rfout
                          Rsh   cap_bank    M2 480 um     |        |
                       0.9 kohm tf[2:0]     (L 0.25 um)   |     Mtail 80 um <-- vbsf
                                +Cfix 97 fF gate = vcas
                                               | s2 (567 fF: Li resonates it at the band)
                                               Li 1.55 nH  (interstage)
                                               | d1
 rfin --Lg 3.24n--Rg--> rfg --Cin 2 pF-- g1 -- M1 100 um
                                        |           | s1
                                    Rb 46 kohm      Ls 0.7 nH --> vss
                                        |
       vb1, vcas <-- bias_dac (iref 50 uA, tb[3:0]): 1:5 replica of M1, Li and M2, the M2 copy's
                     drain on a level shift above vb1; vcas from a level-shifted shunt
```

Lg, Ls, Li and Ld are lumped inductors with a Q of 10 at 5.5 GHz (`cells/ind_q10.spice`), outside
the drawn core; M1's gate resistance (Rg) is an explicit element beside them, since every NF and S
figure uses the MOS form rfmode=0: 0.31 ohm, the gate fingers' poly, which no extraction sees, on
the core extracted with resistance (which carries the rest of the gate's path itself); 0.83 ohm,
the whole drawn gate, on a netlist without wire resistors (the schematic). Everything else is the
drawn core `wisla_core`.

![layout of wisla_core](doc/layout.png)

The drawn core (`layout/wisla_core.py`, the kit's PCells joined by metal): 200 x 150 um,
30 000 um^2; 194 devices of the netlist. The RF devices (M1, M2, the buffer) have a via column on
every source and drain strip into 5 um busses stacked to TopMetal1 and TopMetal2; Cin stands over
M1, vcas's decoupling over M2, Cout over the buffer, the bank and Cfix over the bank's switches;
the RF pins are on TopMetal1 and TopMetal2 at their routes' width (the vdd pin under the
follower's drain bus, the vss pin on the bottom ground plane under the bank); the ground is
TopMetal2 planes, each under 30 um wide, along the bottom, up the right edge and over the bias
rows. The bias replica's copies of M1 and M2 stand beside their resistors (XRLS, XRLI) on via
arrays, and the replica returns through a tower into the TopMetal2 ground, so that its wiring is
a copy of the core's at every wire corner. Each RF route's resistance, measured on the extraction
with resistance (the routes bench, signoff/wisla_core.toml), its budget and what it costs are in
the design notes (the routes); the routes over budget are in signoff/pending.

## What is in it

| path | what |
|---|---|
| `cells/` | SPICE written by hand, one block a file (bias_dac's repeated unit lines were first typed out by a throwaway script): `lna_stage`, `bias_dac`, `cap_bank`, `sf_buffer`, the core `wisla_core`, `ind_q10` and the top `wisla` (pins: rfin rfout vdd_rf vdd vss iref tb0..tb3 tf0..tf2) |
| `layout/` | `wisla_core.py`, the KLayout script that draws the core from the kit's PCells (`make layout` writes build/gds/wisla_core.gds; the GDS is never committed), and `plot.py`, which draws doc/layout.png from it |
| `benches/` | the command benches that signoff runs (rf, dc, iip3, function, kick, codes, noise_shares, startup and model on the whole circuit; core_dc, routes and rules on the core), their shared board (`fixture.py`), the crossings' configuration (`crossings/`, `make crossings`), the route costs (`route_costs.py` and `route_costs/`, `make route-costs`), the model's trim maps (`model_maps.py` and `maps/`, `make model-maps`), the datasheet's plots and table (`datasheet_plots.py`, `datasheet_table.py`), the interstage inductor study (`li_study.py` and `li_study/`, `make li-study`), the tank's budget by device (`tank.py` and `tank/`, `make tank-budget`) and the block benches of bias_dac and cap_bank (`blocks/`, `make blocks`); all but the first run outside CI |
| `python/wisla/` | measurement and trim code: ngspice raw files, S-parameters from two .ac runs, Touchstone, NF at 290 K, noise shares, Rollett K and delta, the S21 peak fit, the production trim, IIP3, step responses, the two layout rules measured on the GDS, the route resistances read from the extraction with resistance and the resistors that carry each (`routes.py`), the wire and via resistance scaled to each corner (`wires.py`), a node's capacitance and the inductance that resonates it (`node.py`), the input match's least worst S11 over Lg and Ls (`match.py`); the noise and gain model (`model.py`) and the blocks it cuts from the extracted core (`blocks.py`) |
| `tests/` | the measurement code's tests (pytest), their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `wisla.toml` (the whole LNA, kind models, on the core extracted with resistance, each bench at its corner's wire scale: the locked rows, the project's own rows, the transients, the mismatch runs, the model and the planted circuit faults), `wisla_core.toml` (the drawn core, kind analog, extracted with resistance: DRC, LVS, the untrimmed core current, the route budgets, two of the kit's rules), the locked limits `wisla.limits.toml`, and `pending` |
| `doc/` | `datasheet.md`; `design-notes.md` (each design failure with cause and fix; the tank with the resonant Li and its budget; the cascode copy's headroom; the routes; the crossings; schematic against extracted; the Li study; the model against the transistors; noise shares), `design_review.rst` (the review table: every finding, its failing case, severity, fix and the run that covers it); the plots `sparams.png`, `nf.png`, `trim_maps.png`, `layout.png`, `li_study.png`; `records/` (the trim maps and noise parameters from `make model-maps`) |

An integrator's view: the netlist is `cells/wisla.spice` with the cells it instantiates, and the
core extracted with resistance is build/extracted/wisla_core.spice after `signoff extract
signoff/wisla_core.toml wisla_core`; the rf bench writes Touchstone data (`wisla_CORNER.s2p`, trimmed codes) into its run
folder. Trim codes are pins, static CMOS levels from the SoC's register file; iref is 50 uA from
vdd into the pin, brought up after the supply (the start-up bench's order). The default
(untrimmed) codes are tb = 8 and tf = 3; production trims at 27 C and 1.2 V (bias code nearest
3.0 mA at vdd_rf, then the bank code whose S21 peak lies nearest 5.5 GHz) and the codes are held.

## Results

The datasheet (doc/datasheet.md) gives the pins, operating conditions, every figure with its
source and run, the trim procedure and maps, the noise parameters, the curves and the drawn core.
The table below is the same as the datasheet's, generated by benches/datasheet_table.py from the
figures that the whole CI run printed (signoff's run folders build/signoff/wisla and
build/signoff/wisla_core). Each row names its source: **extracted, R and C** (the transistors, with
the drawn core extracted with resistance and capacitance, every wire and via resistor at the
corner's figure: the first row gives the scale; every row is judged on it) or **model** (the noise
and gain model, its blocks cut from the same netlist). The
corners: typical (tt, 27 C, 1.2 V), slow_hot (ss, wcs passives, 85 C, 1.08 V), slow_cold (ss,
wcs, -40 C, 1.08 V), fast_cold (ff, bcs, -40 C, 1.32 V) and the kept crossing ss_bcs_hot (ss, bcs
passives, 85 C, 1.08 V).

<!-- results table: generated by benches/datasheet_table.py; do not edit by hand -->
From the clean-clone CI run (bash .ci/run, empty HOME) of commit 17ecefc on 2026-12-25. 'extracted, R and C': the transistors with the drawn core extracted with resistance and capacitance, every wire and via resistor scaled to the corner's figure (the wire scale row; python/wisla/wires.py): every bench of signoff/wisla.toml, and the core_dc bench of signoff/wisla_core.toml; 'model': python/wisla/model.py with its parameters from that corner's block simulations, cut from the same netlist (the model bench). MOS form rfmode=0, M1's gate resistance as an element: 0.31 ohm (the fingers' poly, which no extraction sees).

| figure (limit) | source | typical | slow_hot | slow_cold | fast_cold | ss_bcs_hot |
|---|---|---|---|---|---|---|
| wire and via resistance against the extraction's typical figures (no row) | extracted, R and C | x1.00 | x2.71 | x1.72 | x0.64 | x1.02 |
| NF at 5.5 GHz, 290 K source, after trim (at most 3.8 dB) | extracted, R and C | 2.31 dB | 2.92 dB | 1.85 dB | 1.84 dB | 2.88 dB |
| NF at 5.5 GHz, the model | model | 2.31 dB | 2.93 dB | 1.86 dB | 1.84 dB | 2.88 dB |
| model minus transistors (model_nf, within 0.5 dB) | model, extracted, R and C | +0.001 dB | +0.004 dB | +0.001 dB | +0.000 dB | +0.000 dB |
| NF at 5.5 GHz, untrimmed codes | extracted, R and C | 2.34 dB | 2.98 dB | 1.88 dB | 1.84 dB | 2.90 dB |
| S21 at 5.5 GHz, after trim (at least 11 dB) | extracted, R and C | 14.6 dB | 13.0 dB | 14.9 dB | 14.8 dB | 12.6 dB |
| S21 at 5.5 GHz, the model | model | 14.7 dB | 13.1 dB | 15.0 dB | 14.9 dB | 12.7 dB |
| worst S11, 5.25 to 5.75 GHz, trimmed and untrimmed (at most -8 dB) | extracted, R and C | -12.2 dB | -12.6 dB | -11.9 dB | -11.3 dB | -12.0 dB |
| worst S11, 5.15 to 5.85 GHz (stretch, at most -10 dB) | extracted, R and C | -11.2 dB | -11.4 dB | -11.2 dB | -10.8 dB | -10.8 dB |
| worst S22, 5.25 to 5.75 GHz, trimmed (no row) | extracted, R and C | -6.7 dB | -8.3 dB | -7.0 dB | -5.9 dB | -7.3 dB |
| S21 peak from 5.5 GHz: trimmed (at most 200 MHz); untrimmed | extracted, R and C | 14; 61 MHz | 62; 207 MHz | 43; 190 MHz | 23; 84 MHz | 0; 59 MHz |
| least Rollett K, 0.1 to 20 GHz, five code pairs (above 1) | extracted, R and C | 11.8 | 14.1 | 12.7 | 11.7 | 14.2 |
| greatest \|delta\| (below 1) | extracted, R and C | 0.9949 | 0.9938 | 0.9948 | 0.9956 | 0.9944 |
| worst \|Z_d1\|, 5.15 to 5.85 GHz (at most 80 ohm) | extracted, R and C | 66 ohm | 68 ohm | 64 ohm | 64 ohm | 67 ohm |
| trimmed codes tb, tf | extracted, R and C | 9, 3 | 8, 2 | 8, 2 | 8, 5 | 9, 5 |
| whole circuit's gain, -40 dBm tone, transient (at least 11 dB) | extracted, R and C | 14.6 dB | 13.0 dB | 14.9 dB | 14.8 dB | 12.6 dB |
| IIP3, two tones at 5.49 and 5.51 GHz (at least -12 dBm, typical) | extracted, R and C | -7.9 dBm | - | - | - | - |
| supply power after trim, reference included (at most 14 mW at typical) | extracted, R and C | 10.68 mW | 8.90 mW | 8.92 mW | 11.99 mW | 8.95 mW |
| core current against 3.0 mA after trim, nominal; untrimmed (tb 8) | extracted, R and C | +1.2; -1.5 % | -0.1; -0.1 % | -2.5; -2.5 % | -1.4; -1.4 % | -1.0; -3.6 % |
| core current after trim, 30 fixed seeds (within 4%) | extracted, R and C | - | -1.8 to +1.1 % | -4.5 to -1.2 % | -1.7 to +1.6 % | - |
| core current untrimmed, the same seeds | extracted, R and C | - | -3.9 to +5.4 % | -7.2 to +3.9 % | -6.4 to +5.3 % | - |
| core current untrimmed, the core alone (within the DAC's 20%) | extracted, R and C | -1.5 % | -0.1 % | -2.5 % | -1.4 % | - |
| M1's Vds after trim (at least 0.3 V) | extracted, R and C | 0.42 V | 0.34 V | 0.31 V | 0.43 V | 0.36 V |
| Rb's share of F - 1 (at most 0.03) | extracted, R and C | 0.006 | 0.007 | 0.004 | 0.006 | 0.011 |
| input Q of the match | model | 1.40 | 1.27 | 1.33 | 1.43 | 1.37 |
| Fmin at 5.5 GHz | model | 2.18 dB | 2.80 dB | 1.74 dB | 1.73 dB | 2.76 dB |
| Rn | model | 18.8 ohm | 24.4 ohm | 14.5 ohm | 14.3 ohm | 23.8 ohm |
| optimum source reflection (50 ohm) | model | 0.22 at 14 deg | 0.20 at 16 deg | 0.23 at 11 deg | 0.23 at 11 deg | 0.20 at 20 deg |

The model's column beside the extracted one, at 5.5 GHz after trim:

| corner | wire scale | NF, extracted, R and C | NF, model | model minus transistors | S21, extracted, R and C | S21, model | input Q, model |
|---|---|---|---|---|---|---|---|
| typical | x1.00 | 2.31 dB | 2.31 dB | +0.001 dB | 14.6 dB | 14.7 dB | 1.40 |
| slow_hot | x2.71 | 2.92 dB | 2.93 dB | +0.004 dB | 13.0 dB | 13.1 dB | 1.27 |
| slow_cold | x1.72 | 1.85 dB | 1.86 dB | +0.001 dB | 14.9 dB | 15.0 dB | 1.33 |
| fast_cold | x0.64 | 1.84 dB | 1.84 dB | +0.000 dB | 14.8 dB | 14.9 dB | 1.43 |
| ss_bcs_hot | x1.02 | 2.88 dB | 2.88 dB | +0.000 dB | 12.6 dB | 12.7 dB | 1.37 |
<!-- end of results table -->

In that run `signoff run signoff/wisla.toml` ended **SIGNOFF OPEN** (30 of 31 rows; both planted
circuit faults caught; open: core_current, -4.53% at slow_cold in sample 13, 3 of the 90 samples
past 4%, listed in `signoff/pending` with its analysis: the bias's supply drift, design notes,
failure 35) and `signoff run signoff/wisla_core.toml` **SIGNOFF OPEN** (DRC, LVS, the extraction
with resistance, the untrimmed core current and the rule rows passed, the layout fault caught by
LVS; open: the routes over their budgets). Every figure is on the core extracted with resistance,
each corner at its own wire scale. The DAC spans -21.3 to -21.9% and +20.8 to +21.7% about its
middle and the bank +5.45 to +6.37% and -3.90 to -4.56% of tank frequency at the five corners. The
core's rule margins: LU.b 7.85 um, wide-metal spaces 0.035 um (Metal1), 0.01 um (Metal2 to 5),
0.0 um (the 10 um rule) and 0.0 um (TopMetal2). Open in `signoff/pending`, besides those: a Li that
resonates the cascode node at the band and the core current at the fast, hot, high-supply crossing
(each after three recorded attempts, with its best figure: +3.80% with no mismatch in `make
crossings` at 266dab7), the bank's reach at the fast, worst-case, cold crossing (+6.52% against the
6.5% guard), the main job's time (bound by iip3), the extraction's wire figures typical at every
corner (a tool row, with the benches' own scale standing in), the mixer and the low-gain mode. The
Li study, the model against the transistors, the routes with their costs, the crossings, the review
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

One bench at one corner while working: `signoff sim signoff/wisla.toml rf --corner slow_hot` (the
core extracted with resistance, its wires scaled to the corner: the extraction takes about 45 s,
the rf bench about 1 minute on three single-thread sessions side by side; the design notes give
each bench's time).
The whole of CI (`bash .ci/run`, empty HOME, a clean clone) took 28.5 minutes (1710 s) on this 8-core machine in the
results' run (17ecefc), alone on the machine. The main job (`make typical`, its nine benches side by side,
one a core, nominal, after `make setup build`) took 16.2 minutes (974 s) alone on this 8-core
machine at 44b4317, every bench ending without error: eight benches ended within 3.6 minutes, and
iip3's two transients of 53,000 steps each took the rest (the 5-minute aim is missed; design notes,
failure 34, and signoff/pending, main_job_time).
Outside CI: `make crossings`, `make route-costs` (each over-budget route's cost in S21 and NF at
ss_bcs_hot), `make li-study`, `make blocks`, `make doc/layout.png`, `make
model-maps` (the model's trim maps and noise parameters, recorded in doc/records/, and
doc/trim_maps.png), `make touchstone` (the rf bench at every corner on the extraction with resistance; Touchstone and
NF files in build/touchstone/) and then `make plots` (doc/sparams.png, doc/nf.png). After a whole run, the
results tables of the datasheet and of this page are written by `python3
benches/datasheet_table.py build/signoff/wisla build/signoff/wisla_core "RUN" doc/datasheet.md
README.md`.
