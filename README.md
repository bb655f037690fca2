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
Every figure is taken under the datasheet's operating conditions, among them the supplies and
ground at RF and the input level, which set how the SoC must feed vdd_rf and return the RF ports.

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
From the clean-clone CI run (bash .ci/run, empty HOME) of commit f0a2276 on 2026-12-25. 'extracted, R and C': the transistors with the drawn core extracted with resistance and capacitance, every wire and via resistor scaled to the corner's figure (the wire scale row; python/wisla/wires.py): every bench of signoff/wisla.toml, and the core_dc bench of signoff/wisla_core.toml; 'model': python/wisla/model.py with its parameters from that corner's block simulations, cut from the same netlist (the model bench). MOS form rfmode=0, M1's gate resistance as an element: 0.31 ohm (the fingers' poly, which no extraction sees).

| figure (limit) | source | typical | slow_hot | slow_cold | fast_cold | ss_bcs_hot |
|---|---|---|---|---|---|---|
| wire and via resistance against the extraction's typical figures (no row) | extracted, R and C | x1.00 | x2.71 | x1.72 | x0.64 | x1.02 |
| NF at 5.5 GHz, 290 K source, after trim (at most 3.8 dB) | extracted, R and C | 2.35 dB | 2.99 dB | 1.83 dB | 1.82 dB | 2.93 dB |
| NF at 5.5 GHz, the model | model | 2.40 dB | 3.08 dB | 1.88 dB | 1.85 dB | 3.00 dB |
| model minus transistors (model_nf, within 0.5 dB) | model, extracted, R and C | +0.050 dB | +0.085 dB | +0.050 dB | +0.036 dB | +0.062 dB |
| NF at 5.5 GHz, untrimmed codes | extracted, R and C | 2.36 dB | 3.02 dB | 1.84 dB | 1.84 dB | 2.93 dB |
| S21 at 5.5 GHz, after trim (at least 11 dB) | extracted, R and C | 15.5 dB | 13.7 dB | 16.1 dB | 16.3 dB | 13.6 dB |
| S21 at 5.5 GHz, the model | model | 15.6 dB | 13.7 dB | 16.1 dB | 16.5 dB | 13.6 dB |
| worst S11, 5.25 to 5.75 GHz, trimmed and untrimmed (at most -8 dB) | extracted, R and C | -14.4 dB | -15.5 dB | -13.3 dB | -12.4 dB | -17.0 dB |
| worst S11, 5.15 to 5.85 GHz (stretch, at most -10 dB) | extracted, R and C | -12.6 dB | -13.4 dB | -11.8 dB | -11.2 dB | -14.1 dB |
| worst S22, 5.25 to 5.75 GHz, trimmed (no row) | extracted, R and C | -7.0 dB | -8.4 dB | -7.1 dB | -5.8 dB | -7.7 dB |
| S21 peak from 5.5 GHz: trimmed (at most 200 MHz); untrimmed | extracted, R and C | 19; 98 MHz | 53; 238 MHz | 28; 220 MHz | 38; 36 MHz | 51; 51 MHz |
| least Rollett K, 0.1 to 20 GHz, five code pairs (above 1) | extracted, R and C | 5.5 | 7.4 | 5.8 | 4.8 | 6.6 |
| greatest \|delta\| (below 1) | extracted, R and C | 0.9949 | 0.9938 | 0.9949 | 0.9956 | 0.9945 |
| worst \|Z_d1\|, 5.15 to 5.85 GHz (at most 80 ohm) | extracted, R and C | 73 ohm | 71 ohm | 73 ohm | 75 ohm | 71 ohm |
| where Li resonates the cascode node s2 (interstage_at_band, 5.2 to 5.8 GHz); s2's capacitance | extracted, R and C | 5.37 GHz; 567 fF | 5.48 GHz; 544 fF | 5.35 GHz; 571 fF | 5.34 GHz; 574 fF | 5.37 GHz; 567 fF |
| the bank's reach from tf = 3 to tf = 0; to tf = 7 (at least +5 and -5%, guards 6.5%) | extracted, R and C | +4.89; -4.65 % | +5.23; -4.98 % | +5.29; -5.02 % | +4.50; -4.25 % | +4.26; -4.08 % |
| trimmed codes tb, tf | extracted, R and C | 8, 2 | 7, 1 | 7, 1 | 9, 3 | 8, 3 |
| whole circuit's gain, -40 dBm tone, transient (at least 11 dB) | extracted, R and C | 15.5 dB | 13.7 dB | 16.1 dB | 16.3 dB | 13.5 dB |
| IIP3, two tones at 5.49 and 5.51 GHz (at least -12 dBm, typical) | extracted, R and C | -7.9 dBm | - | - | - | - |
| supply power after trim, reference included (at most 14 mW at typical) | extracted, R and C | 10.55 mW | 8.87 mW | 8.90 mW | 12.34 mW | 8.92 mW |
| core current against 3.0 mA after trim, nominal; untrimmed (tb 8) | extracted, R and C | +0.1; +0.1 % | +0.8; +3.6 % | -0.3; +2.6 % | +0.2; -2.7 % | +0.1; +0.1 % |
| core current after trim, 30 fixed seeds (within 4%) | extracted, R and C | - | -1.6 to +1.3 % | -2.6 to +1.2 % | -2.3 to +0.4 % | - |
| core current untrimmed, the same seeds | extracted, R and C | - | -0.2 to +10.1 % | -2.0 to +10.1 % | -7.5 to +6.3 % | - |
| core current untrimmed, the core alone (within the DAC's 20%) | extracted, R and C | +0.1 % | +3.6 % | +2.6 % | -2.7 % | - |
| M1's Vds after trim (at least 0.3 V) | extracted, R and C | 0.48 V | 0.45 V | 0.44 V | 0.50 V | 0.47 V |
| the replica's cascode copy, Vds - Vdsat after trim (at least 50 mV) | extracted, R and C | 157 mV | 99 mV | 157 mV | 258 mV | 85 mV |
| Rb's share of F - 1 (at most 0.03) | extracted, R and C | 0.006 | 0.007 | 0.003 | 0.005 | 0.011 |
| NF; S21 at 5.5 GHz, the design's closed forms (python/wisla/model.py's header) | model | 2.03; 17.8 dB | 2.62; 15.1 dB | 1.55; 18.3 dB | 1.52; 19.8 dB | 2.58; 15.4 dB |
| input slope Q at 5.5 GHz, w (dX/dw) / (2 (Rs + R)); the closed form's series-loop Q | model | -0.39; 1.36 | -0.22; 1.36 | -0.42; 1.36 | -0.26; 1.36 | -0.24; 1.36 |
| Fmin at 5.5 GHz | model | 2.28 dB | 2.95 dB | 1.79 dB | 1.76 dB | 2.85 dB |
| Rn | model | 18.1 ohm | 23.8 ohm | 13.7 ohm | 13.5 ohm | 23.3 ohm |
| optimum source reflection (50 ohm) | model | 0.21 at 39 deg | 0.20 at 46 deg | 0.21 at 35 deg | 0.21 at 34 deg | 0.21 at 47 deg |

The model's column beside the extracted one, at 5.5 GHz after trim:

| corner | wire scale | NF, extracted, R and C | NF, model | model minus transistors | S21, extracted, R and C | S21, model | input slope Q, model |
|---|---|---|---|---|---|---|---|
| typical | x1.00 | 2.35 dB | 2.40 dB | +0.050 dB | 15.5 dB | 15.6 dB | -0.39 |
| slow_hot | x2.71 | 2.99 dB | 3.08 dB | +0.085 dB | 13.7 dB | 13.7 dB | -0.22 |
| slow_cold | x1.72 | 1.83 dB | 1.88 dB | +0.050 dB | 16.1 dB | 16.1 dB | -0.42 |
| fast_cold | x0.64 | 1.82 dB | 1.85 dB | +0.036 dB | 16.3 dB | 16.5 dB | -0.26 |
| ss_bcs_hot | x1.02 | 2.93 dB | 3.00 dB | +0.062 dB | 13.6 dB | 13.6 dB | -0.24 |
<!-- end of results table -->

In that run `signoff run signoff/wisla.toml` ended **SIGNOFF OPEN** (31 of 33 rows; both planted
circuit faults caught; open: bank_high and bank_low, listed in `signoff/pending`) and `signoff run
signoff/wisla_core.toml` **SIGNOFF OPEN** (DRC, LVS, the extraction with resistance, the untrimmed
core current and the rule rows passed, the layout fault caught by LVS; open: the routes over their
budgets). Every figure is on the core extracted with resistance, each corner at its own wire scale.
The interstage inductor Li (1.55 nH) resonates the cascode node s2 (544 to 574 fF, the 480 um
cascode) at 5.34 to 5.48 GHz at the five corners (row interstage_at_band, 5.2 to 5.8 GHz); what the
technique gives and costs is in the datasheet (the Li study). The DAC spans -21.4 to -22.6% and
+20.1 to +22.3% about its middle; the bank reaches +4.26 to +5.29% and -4.08 to -5.02% of tank
frequency from its default code at the five corners, short of the 5% that bank_high and bank_low ask
at three and four of them (design notes, failure 40: out of reach with the tank as drawn). The
core's rule margins: LU.b 0.556 um, wide-metal spaces 0.035 um (Metal1), 0.0 um (Metal2 to 5), 0.0 um
(the 10 um rule) and 5.0 um (TopMetal2). Open in `signoff/pending`, besides those: the main job's
time (bound by iip3), the extraction's wire figures typical at every corner (a tool row, with the
benches' own scale standing in), the mixer and the low-gain mode. The tank's budget, the Li study,
the model against the transistors, the routes with their costs, the crossings, the review table and
the design failures are in `doc/`.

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
The whole of CI (`bash .ci/run`, empty HOME, a clean clone) took 30.5 minutes (1832 s) on this 8-core machine in the
results' run (f0a2276), alone on the machine. The main job (`make typical`, its nine benches side by side,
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
