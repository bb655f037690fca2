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
                            Ld 1.26 nH                             |
                            |                             +------ Msf 96 um (source follower)
                    dl  ----+------+-----------+----------|        |
                            |      |           |          |        +-- Cout 2 pF --> rfout
                          Rsh   cap_bank    M2 120 um     |        |
                       350 ohm  tf[2:0]     gate = vcas   |     Mtail 80 um <-- vbsf
                                               | s2
                                               Li 1.0 nH  (interstage)
                                               | d1
 rfin --Lg 3.3n--Rg--> rfg --Cin 2 pF-- g1 -- M1 100 um
                                        |           | s1
                                    Rb 46 kohm      Ls 0.7 nH --> vss
                                        |
       vb1, vcas <-- bias_dac (iref 50 uA, tb[3:0]): cascoded 1:5 replica of M1 and M2;
                     vcas from a shunt level-shifted by two NMOS gate voltages
```

Lg, Ls, Li and Ld are lumped inductors with a Q of 10 at 5.5 GHz (`cells/ind_q10.spice`), outside
the drawn core; M1's gate resistance (Rg) is an explicit element beside them, since every NF and S
figure uses the MOS form rfmode=0: 0.31 ohm, the gate fingers' poly, which no extraction sees, on
the core extracted with resistance (which carries the rest of the gate's path itself); 0.83 ohm,
the whole drawn gate, on a netlist without wire resistors (the schematic). Everything else is the
drawn core `wisla_core`.

![layout of wisla_core](doc/layout.png)

The drawn core (`layout/wisla_core.py`, the kit's PCells joined by metal): 200 x 150 um,
30 000 um^2; 173 devices of the netlist. The RF devices (M1, M2, the buffer) have a via column on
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
| `benches/` | the command benches that signoff runs (rf, dc, iip3, function, kick, codes, noise_shares, startup and model on the whole circuit; core_dc, routes and rules on the core), their shared board (`fixture.py`), the crossings' configuration (`crossings/`, `make crossings`), the route costs (`route_costs.py` and `route_costs/`, `make route-costs`), the model's trim maps (`model_maps.py` and `maps/`, `make model-maps`), the datasheet's plots and table (`datasheet_plots.py`, `datasheet_table.py`), the interstage inductor study (`li_study.py`, `make li-study`) and the block benches of bias_dac and cap_bank (`blocks/`, `make blocks`); all but the first run outside CI |
| `python/wisla/` | measurement and trim code: ngspice raw files, S-parameters from two .ac runs, Touchstone, NF at 290 K, noise shares, Rollett K and delta, the S21 peak fit, the production trim, IIP3, step responses, the two layout rules measured on the GDS, the route resistances read from the extraction with resistance and the resistors that carry each (`routes.py`), the wire and via resistance scaled to each corner (`wires.py`); the noise and gain model (`model.py`) and the blocks it cuts from the extracted core (`blocks.py`) |
| `tests/` | the measurement code's tests (pytest), their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `wisla.toml` (the whole LNA, kind models, on the core extracted with resistance, each bench at its corner's wire scale: the locked rows, the project's own rows, the transients, the mismatch runs, the model and the planted circuit faults), `wisla_core.toml` (the drawn core, kind analog, extracted with resistance: DRC, LVS, the untrimmed core current, the route budgets, two of the kit's rules), the locked limits `wisla.limits.toml`, and `pending` |
| `doc/` | `datasheet.md`; `design-notes.md` (each design failure with cause and fix; the crossings; schematic against extracted; the Li study; the model against the transistors; noise shares), `design_review.rst` (the review table: every finding, its failing case, severity, fix and the run that covers it); the plots `sparams.png`, `nf.png`, `trim_maps.png`, `layout.png`, `li_study.png`; `records/` (the trim maps and noise parameters from `make model-maps`) |

An integrator's view: the netlist is `cells/wisla.spice` with the cells it instantiates, and the
core extracted with resistance is build/extracted/wisla_core.spice after `signoff extract
signoff/wisla_core.toml wisla_core`; the rf bench writes Touchstone data (`wisla_CORNER.s2p`, trimmed codes) into its run
folder. Trim codes are pins, static CMOS levels from the SoC's register file; iref is 50 uA from
vdd into the pin, brought up after the supply (the start-up bench's order). The default
(untrimmed) codes are tb = 8 and tf = 4; production trims at 27 C and 1.2 V (bias code nearest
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
From the clean-clone CI run (bash .ci/run, empty HOME) of commit d92a998 on 2026-12-25. 'extracted, R and C': the transistors with the drawn core extracted with resistance (the rf bench of signoff/wisla_rc.toml and the core_dc bench of signoff/wisla_core.toml: every route's wire and via resistance); 'extracted, C only': the same with the capacitance-only extraction (signoff/wisla.toml), which the long transients, the mismatch runs and the model's block simulations use; 'model': python/wisla/model.py with its parameters from that corner's block simulations (the model bench). MOS form rfmode=0, M1's gate resistance as an element: 0.31 ohm (the fingers' poly) with R and C, 0.83 ohm (the whole drawn gate) with C only.

| figure (limit) | source | typical | slow_hot | slow_cold | fast_cold | ss_bcs_hot |
|---|---|---|---|---|---|---|
| NF at 5.5 GHz, 290 K source, after trim (at most 3.8 dB) | extracted, R and C | 2.36 dB | 2.83 dB | 1.84 dB | 1.88 dB | 2.93 dB |
| NF at 5.5 GHz, after trim | extracted, C only | 2.29 dB | 2.71 dB | 1.76 dB | 1.82 dB | 2.82 dB |
| NF at 5.5 GHz, the model (parameters from the C-only extraction) | model | 2.26 dB | 2.67 dB | 1.73 dB | 1.79 dB | 2.77 dB |
| model minus transistors (model_nf, within 0.5 dB) | model, extracted, C only | -0.037 dB | -0.040 dB | -0.027 dB | -0.031 dB | -0.049 dB |
| NF at 5.5 GHz, untrimmed codes | extracted, R and C | 2.29 dB | 2.82 dB | 1.84 dB | 1.81 dB | 2.87 dB |
| S21 at 5.5 GHz, after trim (at least 11 dB) | extracted, R and C | 14.2 dB | 13.5 dB | 15.0 dB | 14.5 dB | 12.3 dB |
| S21 at 5.5 GHz, after trim | extracted, C only | 14.9 dB | 14.3 dB | 15.8 dB | 15.2 dB | 13.2 dB |
| S21 at 5.5 GHz, the model | model | 15.0 dB | 14.4 dB | 15.9 dB | 15.3 dB | 13.3 dB |
| worst S11, 5.25 to 5.75 GHz, trimmed and untrimmed (at most -8 dB) | extracted, R and C | -12.1 dB | -11.7 dB | -11.2 dB | -11.4 dB | -11.6 dB |
| worst S11, 5.15 to 5.85 GHz (stretch, at most -10 dB) | extracted, R and C | -11.1 dB | -10.6 dB | -10.5 dB | -10.8 dB | -10.5 dB |
| worst S22, 5.25 to 5.75 GHz, trimmed (no row) | extracted, R and C | -8.0 dB | -8.7 dB | -7.4 dB | -7.0 dB | -8.6 dB |
| S21 peak from 5.5 GHz: trimmed (at most 200 MHz); untrimmed | extracted, R and C | 19; 91 MHz | 21; 219 MHz | 32; 210 MHz | 19; 43 MHz | 28; 31 MHz |
| least Rollett K, 0.1 to 20 GHz, five code pairs (above 1) | extracted, R and C | 9.1 | 10.8 | 10.0 | 8.7 | 11.6 |
| greatest \|delta\| (below 1) | extracted, R and C | 0.9947 | 0.9937 | 0.9947 | 0.9954 | 0.9943 |
| worst \|Z_d1\|, 5.15 to 5.85 GHz (at most 80 ohm) | extracted, R and C | 66 ohm | 69 ohm | 64 ohm | 62 ohm | 66 ohm |
| trimmed codes tb, tf | extracted, R and C | 5, 3 | 5, 1 | 5, 1 | 5, 5 | 6, 5 |
| trimmed codes tb, tf | extracted, C only | 9, 4 | 10, 2 | 10, 2 | 9, 6 | 10, 6 |
| whole circuit's gain, -40 dBm tone, transient (at least 11 dB) | extracted, C only | 14.9 dB | 14.3 dB | 15.8 dB | 15.2 dB | 13.1 dB |
| IIP3, two tones at 5.49 and 5.51 GHz (at least -12 dBm, typical) | extracted, C only | -8.1 dBm | - | - | - | - |
| supply power after trim, reference included (at most 14 mW at typical) | extracted, C only | 10.52 mW | 9.06 mW | 9.13 mW | 12.16 mW | 9.05 mW |
| core current against 3.0 mA after trim, nominal; untrimmed (tb 8) | extracted, C only | -1.1; -3.8 % | +0.3; -5.0 % | -1.1; -6.3 % | -0.4; -3.1 % | -0.4; -5.6 % |
| core current after trim, 30 fixed seeds (within 4%) | extracted, C only | - | -1.9 to +0.7 % | -3.5 to -0.6 % | -1.6 to +1.3 % | - |
| core current untrimmed, the same seeds | extracted, C only | - | -9.0 to -1.0 % | -11.2 to -1.6 % | -8.4 to +1.8 % | - |
| core current untrimmed, the core alone (within the DAC's 20%) | extracted, R and C | +9.0 % | +6.1 % | +6.2 % | +11.1 % | - |
| M1's Vds after trim (at least 0.3 V) | extracted, C only | 0.43 V | 0.37 V | 0.32 V | 0.43 V | 0.37 V |
| Rb's share of F - 1 (at most 0.03) | extracted, C only | 0.006 | 0.007 | 0.004 | 0.006 | 0.012 |
| input Q of the match | model | 1.38 | 1.40 | 1.48 | 1.45 | 1.38 |
| Fmin at 5.5 GHz | model | 2.11 dB | 2.52 dB | 1.60 dB | 1.66 dB | 2.62 dB |
| Rn | model | 18.8 ohm | 22.8 ohm | 14.0 ohm | 14.3 ohm | 23.5 ohm |
| optimum source reflection (50 ohm) | model | 0.24 at 14 deg | 0.23 at 16 deg | 0.25 at 11 deg | 0.24 at 11 deg | 0.22 at 19 deg |

The model's column beside the extracted one, at 5.5 GHz after trim:

| corner | NF, extracted, R and C | NF, extracted, C only | NF, model | model minus C only | S21, extracted, R and C | S21, extracted, C only | S21, model | input Q, model |
|---|---|---|---|---|---|---|---|---|
| typical | 2.36 dB | 2.29 dB | 2.26 dB | -0.037 dB | 14.2 dB | 14.9 dB | 15.0 dB | 1.38 |
| slow_hot | 2.83 dB | 2.71 dB | 2.67 dB | -0.040 dB | 13.5 dB | 14.3 dB | 14.4 dB | 1.40 |
| slow_cold | 1.84 dB | 1.76 dB | 1.73 dB | -0.027 dB | 15.0 dB | 15.8 dB | 15.9 dB | 1.48 |
| fast_cold | 1.88 dB | 1.82 dB | 1.79 dB | -0.031 dB | 14.5 dB | 15.2 dB | 15.3 dB | 1.45 |
| ss_bcs_hot | 2.93 dB | 2.82 dB | 2.77 dB | -0.049 dB | 12.3 dB | 13.2 dB | 13.3 dB | 1.38 |
<!-- end of results table -->

In that run `signoff run signoff/wisla.toml` ended **SIGNOFF OPEN** (30 of 31 rows; both planted
circuit faults caught), `signoff run signoff/wisla_core.toml` **SIGNOFF OPEN** (DRC, LVS, the
extraction with resistance, the untrimmed core current and the rule rows passed, the layout fault
caught by LVS; open: the routes over their budgets) and `signoff run signoff/wisla_rc.toml`
**SIGNOFF PASS**: every RF row met at the five corners on the extraction with resistance; all that
failed is listed in `signoff/pending`. In the C-only run the DAC
spans -21.1 to -21.5% and +20.6 to +21.3% about its middle and the bank +5.6 to +6.54% and -4.0 to
-4.7% of tank frequency (bank_high at slow_cold is open in `signoff/pending`). The core's rule margins: LU.b 8.19 um, wide-metal spaces 0.035 um (Metal1),
0.01 um (Metal2 to 5), 0.0 um (the 10 um rule) and 0.0 um (TopMetal2). Open in `signoff/pending`,
besides those: a Li that resonates the cascode node at the band and the core current at the fast,
hot, high-supply crossing (each after three recorded attempts, with its best figure: +3.83%
with no mismatch in `make crossings` at a6e7fad, extracted, R and C), the model judged on the
C-only extraction only, the
extraction's wire figures typical at every corner (a tool row), the mixer and the low-gain mode.
The Li study, the model against the transistors, the routes, the review table and the design
failures are in `doc/`.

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
The whole of CI (`bash .ci/run`, empty HOME, a clean clone) took {{CI_TIME}} on this 8-core machine in the
results' run, alone on the machine. The main job (`make typical`, its nine benches side by side,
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
