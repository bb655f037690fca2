Wisla: design review table
==========================

One row per finding of the reviews of this design: the review of the plan (R1 to R10), the
second review of the first cut (S1), the review of the first cut with its runs (T1 to T7), and
two readings of the bias change by a fresh reader who had only the specification and the change
(B1 to B10 on the first version of the new vcas, K1 to K9 on the second), the review of the drawn
core (U1 to U6), a fresh reader's review of the change that judges the RF rows on the extraction
with resistance (V1 to V8), the review of that landing (W1 to W5), and a fresh reader's review of
the change to one extraction at each corner's wire scale (X1 to X9), and a fresh reader's review
of the resonant Li with its tank, bank and replica (Y1 to Y5), and a reading of the conditions
behind the datasheet's figures (Z1). Each row gives the
failing case, its severity, the fix or the reason for none, and the test or run that covers it
with its figure. "Extracted" figures in rows R to U are from the sign-off benches on the drawn
core's capacitance extraction, as signoff/wisla.toml then had it; from W1 on, every sign-off figure
is on the extraction with resistance at the corner's wire scale (``signoff run
signoff/wisla.toml``, the run named in the README's results table); "schematic" figures are from the cells as written, on the runs named.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, figure
   * - R1 Li makes M1's drain inductive
     - Li resonating a 150 fF node gives Z_d1 of 120 to 160 ohm plus j100 to j340 ohm; Cgd1's
       Miller share doubles C_in, g1 gets -3 to -17 mS: S11 above 0 dB, K below 1.
     - serious
     - Li = 1.0 nH, \|Z_d1\| at most 80 ohm in band, Re(Zin) positive to 20 GHz at five code pairs,
       kick bench for poles K cannot see.
     - rf bench rows zd1, rezin, rollett_k, rollett_delta; kick bench row kick_ring; the Li study
       (make li-study, design notes). Extracted: see the README's table (\|Z_d1\|, Re(Zin), K).
   * - R2 M1's drain swing and Li's DC drop set IIP3
     - \|Z_d1\| near 195 ohm and 0.3 V of Vds put M1 in triode near -30 dBm: IIP3 about -20 dBm.
     - serious
     - \|Z_d1\| bound of R1; M1's Vds budget with Li's drop (row m1_headroom at least 0.3 V).
     - iip3 bench at typical; dc bench's m1_vds_v at every corner (row m1_headroom).
   * - R3 The gain numbers overshoot and cost IIP3
     - 2 x 65 mS x 104 ohm x 0.63 gives 18.6 dB; fast_cold 21 to 22 dB; IIP3 -11.3 to -12.4 dBm.
     - serious
     - Tank's loaded Q near 2.5 to 4, 5 mA buffer; gain headroom restored by Rsh (T3).
     - rf bench rows s21 and peak at every corner; iip3 bench at typical.
   * - R4 Rb's noise share
     - A 5 kohm Rb adds 0.18 to F - 1 (0.23 at 85 C).
     - serious
     - Rb of 46 kohm (rhigh); the bench fails if Rb or Rsh makes no noise; Rb a noise term of
       the model (its block cut from the extracted core).
     - noise_shares bench, row rb_noise (at most 0.03) at every corner; the model bench prints
       share_rb beside it (0.009 at typical against the transistors' 0.009, design notes, the
       model); the planted fault rb_as_rppd (Rb drawn as rppd) reads 0.054 at typical and fails
       rb_noise (signoff sim on a patched copy; caught in the whole run's faults).
   * - R5 The MOS form differs between schematic and extraction
     - rfmode=1 puts the kit's 40 ohm RGO per instance; the extracted core has no gate resistance.
     - serious
     - rfmode=0 everywhere; M1's gate resistance explicit (2.5 ohm, from the drawn gate, design
       notes failure 13); the rf bench prints mos_rfmode and rg_m1_ohm beside NF.
     - rf bench; schematic against extracted NF at typical (design notes, "Schematic and
       extracted"); the model carries the same 2.5 ohm as its term rg (0.052 of F - 1 at typical,
       as the transistors' summary).
   * - R6 The bias replica must see M1's Vds
     - A diode replica at 0.7 V against M1's 0.3 V; the trim rails.
     - serious
     - Cascoded 1:5 replica; since T1 also a vcas that keeps the replica's M2 copy saturated.
     - dc bench, row core_current (30 seeds at three corners), row trim_tb_samples.
   * - R7 Re-trimming at every temperature hides drift
     - Benches trimming at -40 and 85 C report figures no part would have.
     - serious
     - Trim at 27 C and 1.2 V with the corner's process and passives, codes held.
     - tests/test_trim.py; rf bench prints trim_temp_c and trim_vdd_v.
   * - R8 The trim search can pick a wrong answer
     - A maximum at a sweep end, a wandering three-point fit, a repeated value, NaN in K.
     - serious
     - Rules of the trim procedure; NaN and end maxima are errors.
     - tests/test_peak.py, tests/test_trim.py, tests/test_sparams.py.
   * - R9 One mismatch sample must be one draw
     - Trim in one run and figures in another would draw the devices twice.
     - serious
     - One ngspice session a sample; since this round the circuit is never reloaded within it
       (codes and supplies by ``alter``, temperature by ``option temp``), and code 0 read again
       at the end must repeat to 1e-5.
     - dc bench (fails otherwise).
   * - R10 Undecoupled bias nodes add noise
     - An undecoupled vbsf copies its diode's noise about 20 times.
     - serious
     - vb1, vbsf, vcas decoupled (2 pF each since this round, vbsf and vcas behind 19 kohm).
     - noise_shares bench: the bias block's share of F - 1.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, figure
   * - S1 No row checks the trim ranges or bit order
     - An exhaustive trim still finds a code with two DAC bits swapped or half the bank's reach.
     - serious
     - codes bench rows on the DAC's span and steps and the bank's reach and steps; planted fault
       dac_bits_swapped (now also redrawn into the layout by ``make layout``).
     - codes bench at every corner; the fault is caught by row dac_steps.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, figure
   * - T1 The core current follows the supply
     - vcas = vdd: M1's Vds 0.349/0.458/0.567 V at 1.08/1.2/1.32 V (slow MOS, -40 C), the
       replica's M2 copy in triode; +10.6% per volt; -3.5% at the worst of 30 seeds at slow_cold.
     - serious
     - vcas from a shunt on a 5 kohm feed, level-shifted by two NMOS gate voltages (bias_dac,
       "vcas"); the replica also copies Ls's drop. Two earlier attempts recorded (design notes,
       failure 9; B1 to B4, K1 to K3 below).
     - Diagnostic deck (schematic, tb 8) drift from the trim condition: -1.96% slow -40 C 1.08 V,
       -0.5% slow 85 C 1.08 V, 0.0% fast -40 C 1.32 V, +3.1% fast with worst-case passives
       85 C 1.32 V. dc bench, 30 seeds, extracted: -3.33 to -0.32% slow_cold, -2.26 to +0.66%
       slow_hot, -1.20 to +1.68% fast_cold: the row's 4% is met, the review's 3% target is not at
       slow_cold (the PMOS mirror's and DAC's supply drift, design notes failure 9).
   * - T2 The DAC spans -17.5% to +17.2%
     - codes bench, worst of four corners.
     - serious
     - Fixed share 27 units (design notes, failure 10); rows dac_low (at most -20) and dac_high
       (at least 20). On the core with the redrawn routes the kept crossing read +19.96%: fixed
       share 26 units and the PMOS diode's units 37.2 um (design notes, failure 28): +20.6% to
       +21.3% at the five corners in the clean-clone CI run of d92a998.
     - codes bench at every corner.
   * - T3 S21 rests on the rppd shunt
     - Slow MOS, best-case passives, 85 C, 1.08 V: S21 11.16 dB, trim at tf = 7.
     - serious
     - Rsh 250 ohm (design notes, failure 11); the crossing kept as a corner of the project's
       configuration, where every row is judged.
     - rf bench at every corner and the kept crossing, row s21: at least 12.6 dB (ss_bcs_hot,
       extracted); IIP3 -8.0 dBm at typical.
   * - T4 Li does not resonate the cascode node at the band
     - 1.0 nH resonates the node near 16 GHz; resonant values cost gain, NF and the \|Z_d1\| bound.
     - serious
     - First, the Li study on the 120 um cascode found no resonant Li that met the rows (three
       attempts recorded). Fixed with the wider cascode (U4, W5): M2 480 um at 0.25 um puts 567
       fF on s2 at typical (extracted, R and C) and Li 1.55 nH resonates it at 5.34 to 5.48 GHz at
       the five corners; row interstage_at_band (5.2 to 5.8 GHz) met at every corner.
     - rf bench, s2_resonance_ghz at every corner (the README's results table); make li-study,
       doc/li_study.png; design notes "The interstage inductor".
   * - T5 Cin's bottom plate at g1
     - Its substrate capacitance and loss load the gate (+0.04 in F - 1).
     - lesser
     - Cin's bottom plate at rfg, Cout's at rfout; the bank's units keep theirs at dl (a fixed
       capacitance there, where at the switch drain it would spoil the off residue), the
       decoupling's at vss.
     - LVS (the plate order is checked); extracted rf and noise_shares benches.
   * - T6 Stale comments
     - Cfix, Lg, M1, Rsh's 15 dB, Ls's drop.
     - lesser
     - Every comment brought up to the sizes and the runs of this round.
     - Read against the cells and the runs named in them.
   * - T7 The review table is not where the specification keeps it
     - docs/review.md.
     - lesser
     - This table, doc/design_review.rst; all documentation in doc/.
     - This file.

Review of the bias change, first version (vcas from a stack)
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, figure
   * - B1 The stack's feed has no headroom
     - The stack needs about 1.33 V; its PMOS feed is in triode at every supply; vcas moves
       0.8 V per volt.
     - serious
     - The stack was replaced by the shunt (K design).
     - Reader's runs; diagnostic deck.
   * - B2 M1's Vds under 0.3 V at slow MOS, -40 C, 1.08 V
     - 0.294 V at code 10, 0.286 V at code 15.
     - serious
     - Shunt, which turns off at low supply: 0.33 V there.
     - dc bench, row m1_headroom.
   * - B3 The replica's M2 copy in triode at fast MOS and high supply
     - Vds 0.067 V against Vgs - Vt 0.27 V at fast MOS, 85 C, 1.32 V.
     - serious
     - Shunt level tied to NMOS gate voltages: M2 copy's Vds 0.16 V there.
     - Diagnostic deck.
   * - B4 Drift over 4% at fast MOS, 85 C, 1.32 V
     - +4.1 to +5.0% after trim with no mismatch.
     - serious
     - As B3; +3.1% remained there on the earlier core, +3.96% on the core with the redrawn
       routes (make crossings at 6774285, extracted, R and C; K2), +3.83% with the DAC's fixed
       share at 26 units (make crossings at a6e7fad).
     - Diagnostic deck; the crossings (make crossings).
   * - B5 The diode re-centring missed
     - Mid-scale 2.87 mA at typical, 3.0 mA at code 9 to 10.
     - lesser
     - Diode units 38.4 um: tb 8 gives 3.0 mA at typical (37.2 um with the 26 fixed units of
       failure 28, the same mid-scale current).
     - rf and dc benches print the chosen code (tb 7 to 9).
   * - B6 Halving the MIMs costs a little gain and noise
     - vcas at 2 pF: S21 -0.2 dB, NF +0.013 dB at typical.
     - remark
     - None: the area is spent; the rows hold.
     - rf bench.
   * - B7 Loop stability
     - None found: replica loop phase margin 90 to 92 degrees.
     - remark
     - The start-up bench's step response is kept as a row.
     - startup bench, row bias_step_overshoot.
   * - B8 Start-up overshoot when iref comes after vdd
     - Core current peaks at 2.2x for about 100 ns.
     - remark
     - None: harmless at these currents; printed as startup_peak_ratio.
     - startup bench.
   * - B9 Mismatch of the new parts
     - Offsets move the current by at most 0.37%.
     - remark
     - None.
     - dc bench, 30 seeds.
   * - B10 Stale comments
     - Header still at 30 units, 4 pF, 41 um.
     - remark
     - Comments rewritten.
     - Read against the cell.

Review of the bias change, second version (vcas from a level-shifted shunt)
---------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, figure
   * - K1 M1's Vds and gain lost when hot with best-case resistors
     - The level shift was an rhigh resistor (+-25% spread, -2300 ppm/K): slow MOS, res_bcs,
       85 C, 1.08 V gave M1's Vds 0.234 V and S21 0.7 dB lower.
     - serious
     - The level shift is now a diode-connected NMOS (XD1): Vds 0.373 V there (diagnostic deck).
     - Diagnostic deck; the kept crossing's rows (m1_headroom, s21).
   * - K2 After trim the core current can miss 4% with no mismatch
     - Drift -2.6% to +2.7% plus the trim's half step of 1.45%: +3.45% at typical MOS, res_bcs,
       85 C, 1.32 V.
     - serious
     - Partly: the drift at the four locked corners is -2.0% to 0.0%; fast and hot at high supply
       still drifts +3.1% (fast MOS, worst-case passives; +3.96% on the core with the redrawn
       routes, make crossings at 6774285, extracted, R and C; +3.83% with the DAC's fixed share
       at 26 units, make crossings at a6e7fad). The rest comes from the PMOS mirror
       and DAC, not vcas (K4). Stands as a crossing figure in the design notes and in
       signoff/pending (core_current_crossing) with its figure.
     - dc bench at the kept crossing; make crossings.
   * - K3 The shunt never switches on with high-resistance rhigh when cold
     - res_wcs, -40 C: vdd - vcr 22 to 64 mV at every supply; M2 copy in triode.
     - lesser
     - Removed with the rhigh level shift (K1).
     - Diagnostic deck.
   * - K4 The shunt loop is weak and vcas hardly moves the current
     - Loop gain 4.5 dB at typical; 20 mV on vcas moves the current 0.06 to 0.37%.
     - remark
     - None for stability (phase margin 110 to 136 degrees); the remaining drift is looked for
       in the mirror and DAC (design notes, failure 9).
     - startup bench, row bias_step_overshoot.
   * - K5 The replica's Ls copy too small
     - 8.3 ohm against 5 x 2.07 ohm for Ls = 0.6 nH.
     - lesser
     - XRLS 19 um wide (10.5 ohm), XRLI 11.5 um (17.4 ohm, 5 x Li's 3.46 ohm).
     - Resistor check deck (design notes, failure 9).
   * - K6 Mismatch of the shunt parts
     - They move vcas only: at most 0.02% of current a mV.
     - remark
     - None.
     - dc bench, 30 seeds.
   * - K7 The reference pin without supply
     - With the reference first, an ideal 50 uA source drives the iref pin to 3 to 7 V.
     - remark
     - None in the circuit: the datasheet will state the power-up order (reference after
       supply) and the pin's compliance.
     - startup bench (reference after supply).
   * - K8 Trim range lopsided at slow MOS
     - Code 15 reaches +15.9% above 3.0 mA at slow MOS.
     - remark
     - None: the chosen codes stay within 1 to 14 (row trim_tb_samples).
     - dc bench.
   * - K9 Supply current, vcas noise, convergence
     - 8.3 to 9.1 mA; vcas noise attenuated about 1300 times; all schematic operating points
       converged.
     - remark
     - None.
     - dc and noise_shares benches.

Review of the drawn core (U1 to U6)
-----------------------------------

The review of the core drawn and extracted with capacitance only, with the same layout extracted
with resistance as well. Figures marked "R and C" are from the core extracted with resistance,
"C only" from the capacitance-only extraction.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, figure
   * - U1 The RF routes are resistive
     - Every RF pin reached its track through a 0.7 x 0.2 um stack (about 11 ohm); M1's gate
       reached Cin through one Via2 cut and a 40 um Metal4 trunk (34 ohm on the routes bench);
       vcas 51 ohm, the buffer 20 ohm, each bank unit's tap 11 ohm. The rf bench on that layout,
       R and C, typical: NF 7.43 dB, S21 -0.98 dB, peak 344 MHz off, tf = 0.
     - serious
     - The RF routes redrawn on upper metal with via arrays on every strip, Cin over M1, CC over
       M2, Cout over the buffer, each route with a budget (architecture, routing); the routes
       measured on the extraction with resistance. Open in part: the routes over their budgets
       stand in signoff/pending with their figures (tank 0.24 to 1.9 ohm against 0.2, vss 0.4 to
       1.0 ohm against 0.1, s1 0.41 against 0.3, g1 0.52 against 0.5, Msf's drain supply 24 ohm,
       the bank's switch-side plates 5 to 20 ohm).
     - The routes bench and its route rows (signoff/wisla_core.toml); the rf bench on the R-and-C
       extraction (signoff/wisla_rc.toml) at the five corners; design notes 24 and "The routes".
   * - U2 The pins' resistance moves the bias
     - s1's 12 ohm took the untrimmed core current to -23.5%; on the first redrawn layout the
       replica's own wiring (37 ohm on its source) took it to +27% (core_dc, R and C, typical).
     - serious
     - s1 now 0.41 ohm; the replica's copies moved beside their resistors (wiring about 10 ohm a
       net) and its feed set to 21 units so that its lower density offsets the excess drop that
       remains: untrimmed -0.6% at typical.
     - core_dc on the R-and-C extraction (row icore_untrimmed at four corners); the dc bench's
       trim rows; design note 27.
   * - U3 The sign-off cannot see the routes
     - Every bench and the model's blocks used the capacitance-only netlist, so every "extracted"
       figure carried none of the routes' resistance.
     - serious
     - signoff/wisla_rc.toml judges NF, S21, S11, the peak, K, \|delta\|, \|Z_d1\|, Re(Zin) and
       the trim codes on the R-and-C extraction at the five corners; signoff/wisla_core.toml is
       extracted with resistance; every figure in the README and the datasheet names its
       extraction. The model's agreement stays judged on the C-only extraction (pending,
       model_on_rc), and the extraction's wire figures are typical at every corner (pending,
       tool row wire_resistance_corners).
     - signoff run signoff/wisla_rc.toml (folded into signoff/wisla.toml since W1, where every
       row is judged on that extraction); the results tables' source column.
   * - U4 The technique is within reach
     - A trial with M2 of 600 um and Li of 2.0 nH resonates the cascode node at 5.5 GHz with NF
       2.33 / 2.70 dB, S21 13.9 / 13.5 dB, \|Z_d1\| 75 ohm (schematic with the extraction's
       capacitances, typical / slow_hot).
     - serious
     - Fixed: M2 480 um in 120 fingers at 0.25 um (600 um at 0.13 um put \|Z_d1\| at 82 ohm, 720
       um at 0.13 um left S21 12.4 dB at slow_hot: design notes, failures 36 and 37), Li 1.55 nH,
       Lg 3.24 and Ls 0.7 nH re-centred, the tank and replica following (W5); the core redrawn, DRC
       and LVS clean.
     - rf bench at every corner, rows interstage_at_band, zd1, nf, s21 (the README's results
       table); signoff run signoff/wisla_core.toml (drc, lvs).
   * - U5 The bank reaches -3.7 to -4.2%, not -5%
     - bank_low accepts -3.5%; 1:2:4 steps with the default code 4 cannot fit +-5% inside the
       6.5% guard.
     - lesser
     - The codes bench measures from the default code tf = 3 and the rows ask 5% each way inside
       the 6.5% guards; units 4.75 um and Cfix 97 fF. On the drawn core the reach reads +4.26 to
       +5.50% and -4.08 to -5.18% over the corners and crossings: it spreads 1.29 times with the
       MIM's corner, and the window holds both ways only within 1.23 times. Not met after three
       recorded attempts and three drawn ones (design notes, failures 38 and 40); rows bank_high
       and bank_low stand in signoff/pending with their figures. The trim ends at no rail.
     - codes bench at every corner and make crossings (rows bank_high, bank_low, trim_tf).
   * - U6 Stale comments in cap_bank
     - The header gave a 4.8 um unit of 35 fF, Cfix 14.1 um and 300 fF, and an old MIM area,
       against a netlist of 4.2 and 15 um.
     - lesser
     - The header gives the units' 4.2 um and 27.1 fF and Cfix's 12.5 um and 236 fF (the kit's
       card), with the runs that set them.
     - Read against cells/cap_bank.spice.

Review of the change: the RF rows on the extraction with resistance (V1 to V8)
-------------------------------------------------------------------------------

One fresh reader, given only the specification and the change (the second configuration on the
extraction with resistance, the core's configuration and its route rows, the rf bench's solvers
and sessions, M1's gate element, the replica's copy of s1), read the files that the change names
and ran one script against the route measure; no simulation.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, figure
   * - V1 M1's gate resistance counted twice
     - RgM1 of 2.5 ohm (contacts, bars, vias, straps and the fingers' poly) in series with an
       extraction that already carries all but the poly: about 2.2 ohm too much on every RF row of
       the R-and-C configuration.
     - serious
     - The top level's gate element is a parameter: 0.83 ohm on the C-only extraction (the
       drawn gate's 0.52 ohm route plus the fingers' 0.31 ohm), the fingers' 0.31 ohm alone on
       the R-and-C one (benches/fixture.py, gate_resistance); the rf bench prints it.
     - tests/test_gate_resistance.py; rf.rg_m1_ohm in both configurations.
   * - V2 The route measure read the nearest finger
     - With all fingers tied into one node, a pin at one end of a 25-finger spine read 0.059 ohm
       against 0.44 ohm with each finger drawing its share, and a finger on the pin's node read
       the route as 0 ohm.
     - serious
     - Each finger draws an equal share of the current; the route is the power it dissipates over
       the square of the current (wisla.routes). The redrawn core's routes changed by at most a
       few percent (its strips are joined by busses).
     - tests/test_routes.py: the 25-finger spine (0.4424 ohm) and a finger on the pin's node.
   * - V3 The model is judged against the C-only transistors
     - model_nf compares the model (parameters from C-only blocks) with the C-only NF; on the old
       layout it would have passed while the R-and-C NF was 5 dB worse.
     - serious
     - Open: the model's NF beside the R-and-C transistors' is recorded at typical in the design
       notes; the model on the R-and-C extraction (blocks cut from a netlist with sub-nodes) is
       listed in signoff/pending (model_on_rc).
     - Design notes, the model against the transistors.
   * - V4 Wire resistance at typical at every corner
     - The extraction writes Magic's typical figures (9 ohm a cut) with no temperature
       coefficient; the kit's high table has 20 ohm a cut.
     - lesser
     - None in the project: signoff's extraction; a 'tool:' row in signoff/pending
       (wire_resistance_corners), the routes bench at typical standing in.
     - signoff/pending.
   * - V5 Routes missing from the budgets
     - Msf's drains to the vdd pin and the bank's switches to their units were not measured.
     - lesser
     - Routes buf_vdd and bank_sw0 to bank_sw2 added: 24 ohm and 5 to 20 ohm at first. Redrawn:
       buf_vdd 0.44 ohm; each unit's switch-side plate on its own via array to its switch,
       bank_sw0 1.34, sw1 0.67, sw2 0.34 ohm (extracted, R and C, typical wire figures); bank_sw0
       over its 1 ohm budget stands in signoff/pending.
     - The routes bench's rows (signoff run signoff/wisla_core.toml).
   * - V6 The replica copies a drop M1 does not have
     - The replica returns through the core's ground (about 6 ohm to the vss pin), where M1's
       source current leaves by s1 and Ls; XRLS copied Ls alone.
     - lesser
     - The replica's feed is set on the R-and-C extraction so that the untrimmed current sits
       within 1% of target at typical; the trim takes the rest. A replica whose source is tied at
       the s1 pin is not built (the replica's resistors would need the front row).
     - core_dc (row icore_untrimmed); design note 27.
   * - V7 The route tests accepted the flawed measure
     - The known case fixed the tied-finger answer; the swapped-order test was symmetric.
     - lesser
     - The cases of V2; the known case's answers for equal shares (2.0, 0.5, 3.75 ohm).
     - tests/test_routes.py.
   * - V8 Other rows stay on the C-only extraction
     - m1_headroom, the mismatch rows, rb_noise and the transients never see the routes' drops.
     - remark
     - None: with the routes as drawn the RF devices' DC drops are about 1 mV (3 mA in 0.41 ohm
       on s1); Msf's drain supply (24 ohm, 0.12 V) is listed with its route.
     - Design notes, the routes.

Review of the landing of the R-and-C RF rows (W1 to W5)
-------------------------------------------------------

The review of the landing that judged the RF rows on the extraction with resistance; it reported an
independent cross-check (ngspice .sp and .noise on the top cell with its own production trim, on
the same extraction) within 0.03 dB of the rf bench. That review numbered its rows V1 to V5; they
are W1 to W5 here, since V1 to V8 above are an earlier review's.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, figure
   * - W1 The bias and mismatch rows judge a netlist without the replica's wiring
     - core_current (30 seeds), trim_tb_samples, m1_headroom, the codes, the transients and the
       model's blocks simulated the capacitance-only extraction, where the replica's source wiring
       (about 26 ohm against 14) is absent: the trim at tb 9 to 10 against 5 to 6 on the drawn
       core, the untrimmed core current -3.8% at typical against +9.0% with R and C.
     - serious
     - One extraction: signoff/wisla.toml's core is extracted with resistance and every bench of
       the LNA simulates it; the second configuration is folded in. The replica redrawn to copy
       the core (design notes, failure 30): its wiring 2.0 to 2.2 ohm a net, XRLS and XRLI sized
       to 5 x (Ls + s1) and 5 x (Li + d1 + s2), its return through a tower into the TopMetal2
       ground 0.95 ohm from the vss pin (not at the pin itself).
     - signoff run signoff/wisla.toml (the dc bench's 30 seeds at slow_hot, slow_cold and
       fast_cold, rows core_current and trim_tb_samples); core_dc (row icore_untrimmed): untrimmed
       -1.5% typical, -0.1% slow_hot, -2.5% slow_cold, -1.4% fast_cold, -3.6% ss_bcs_hot (design
       notes, failure 30); the README's results table. On the drawn part the mismatch row misses at
       slow_cold (-4.53%, 3 of 90 samples past 4%: the supply drift of failure 9, which the
       replica's excess wiring had offset; design notes, failure 35; signoff/pending).
   * - W2 The wire-corner stand-in is not built
     - The extraction writes typical wire and via figures at every corner; with every resistor
       scaled by 1.5 the slow_hot S21 reads 13.12 dB and the trim tb 4; by 2.2, 12.51 dB and tb 2:
       the replica's wiring moved the bias three codes.
     - serious
     - python/wisla/wires.py: every bench simulates a copy scaled to the corner (the process
       specification's maximum or minimum over typical, the larger of the layers' factors, the
       metals' temperature coefficient as each wire's tc1 so that the trim at 27 C sees 27 C
       wires): x1.00, x2.71, x1.72, x0.64, x1.02 at the five corners; each bench prints
       wire_scale. The tool row wire_resistance_corners stays in signoff/pending. With the replica
       of W1 the trim sits at tb 7 to 9 at every crossing, x0.64 to x2.71.
     - tests/test_wires.py (the factors both ways, a mismatch header, garbled lines, ngspice moving
       one wire with the deck's temperature); every bench's wire_scale; make crossings at 266dab7.
   * - W3 M1's headroom misses at two crossings, unlisted
     - On R and C, M1's Vds read 0.282 V and 0.284 V at slow MOS, -40 C, 1.08 V, under the 0.3 V
       row, which ran only on the capacitance-only extraction.
     - serious
     - m1_headroom is judged on R and C at each corner's wire scale (one extraction); make
       crossings prints M1's Vds (the dc bench's m1_vds_v) at every crossing. With the replica of
       W1 the trim no longer falls to low codes, and the crossings read 0.319 V and 0.323 V there.
     - signoff run signoff/wisla.toml, row m1_headroom; make crossings at 266dab7 (the design
       notes, the crossings).
   * - W4 Claims and comments
     - The datasheet's pin table gave the bank +5% to -5% (the codes bench read -3.94 to -4.67% at
       the low end); lna_stage's comments cited Lg 3.85 nH, Ls 0.6 nH and a 2.5 ohm gate; XRLS
       copied a 0.6 nH Ls; cap_bank's on-branch Q of 26 left out its units' routes.
     - lesser
     - The pin table gives the bank's reach as the codes bench measures it; lna_stage cites Lg 3.3
       and Ls 0.7 nH, the 0.31 ohm element and s2's 170 fF; XRLS and XRLI are sized to today's Ls
       and Li with their wiring; cap_bank gives the switch's Q of 26 and about 17 with the units'
       routes.
     - Read against the cells and the codes bench's figures in the run named in the README.
   * - W5 The wider cascode's tank, bank reach and replica headroom
     - M2 near 600 um adds about 270 fF of drain capacitance to a 665 fF tank, lowers M2's Vgs by
       about 0.12 V (the replica's cascode copy near triode at fast MOS, 85 C, 1.32 V) and leaves
       the bank's reach varying 1.19 times over the corners.
     - serious
     - Fixed in that order: the tank's budget (design notes, the tank with the resonant Li: 792
       fF and 181 ohm at typical), M2 480 um, Ld 1.08 nH (failure 39), Rsh 4 x 14 um, Cfix 97 fF
       and units 4.75 um (failure 38); the replica's M2 copy drains at a level shift above vb1
       (the copy's Vds - Vdsat at least 0.085 V at the corners and crossings, row
       replica_headroom). The bank's reach stays short of 5% (U5). The tank's routes redrawn: dl to
       the bank 0.156 and to Cfix 0.138 ohm, within 0.2; dl to M2 0.206, Msf 0.351, Rsh 1.77 and
       vdd_rf 1.55 ohm stand over their budgets in signoff/pending.
     - tank bench (make tank-budget); dc bench, row replica_headroom; make crossings; the routes
       bench.

Review of the change to one extraction at each corner's wire scale (X1 to X9)
-----------------------------------------------------------------------------

One fresh reader, given only the specification and the change (one extraction with resistance for
every bench, the wire scale, the noise grouping and the model's blocks cut with their routes, the
route costs, and the replica's redraw as it then stood), read the files the change touches and
ran scripts against the project's functions and ngspice through the fixture, one session at a
time, on one extraction of the core before the replica's redraw; no signoff run.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, figure
   * - X1 The production trim sees wires at the corner's temperature
     - The copy carried the corner's temperature in its values while the trim runs at 27 C: at
       slow_cold the trim picked tb 3 and the core read -2.19%; with the wires at 27 C, tb 2 and
       -5.64% (outside 4%); at slow_hot tb 1 and tf 0, the bank's rail.
     - serious
     - Each wire's value carries the passive factor and its tc1 the metals' coefficient, so that
       the deck's temperature moves it (design notes, failure 32).
     - tests/test_wires.py (ngspice on one wire at 27 and 85 C in one session, the copy's tc1 both
       sides of 27 C); benches print wire_scale_trim.
   * - X2 Rb's noise group counts its ground wires
     - Rb's group held 362 wire resistors (360 on vss, Rb's bulk tie); with Rb's own density at 0
       on the test extraction, share_rb read 3e-4 and the silent-resistor guard did not fire.
     - lesser
     - The guard judges the kit resistor's own noise, without its group's wires; noise_shares
       prints share_rb_device beside share_rb. The group keeps its wires (the row's share is
       Rb's whole: 0.00028 of slow_cold's 0.00374 in the reader's run).
     - noise_shares at every corner (share_rb_device); not a unit test.
   * - X3 The route walk can go upstream
     - One terminal, one node, then 2000 parallel legs each under the share threshold to the pin:
       the route reads 1.001 ohm, yet the cut fails with "no wire path".
     - lesser
     - None this round: it fails loudly, never passes wrongly; the walk to lower potential is the
       fix if an extraction ever shows it.
     - The reader's case, not a project test.
   * - X4 Capacitor placement depends on the order of a capacitor's ends
     - Swapping every wiring capacitor's ends moved 59 (28.9 fF) between blocks; 40 (21.1 fF) from
       dl to the bank's or the buffer's nodes are written as dl to ground.
     - lesser
     - Open: the model within 0.01 dB of the transistors in NF at every corner (model_nf) holds
       with it; the order-free placement is the fix.
     - The model bench (row model_nf).
   * - X5 No wire resistors was never an error
     - A capacitance-only netlist at worst-case passives printed wire_scale 2.71 and the table
       named it "extracted, R and C"; an indented resistor line was left unscaled.
     - lesser
     - The results table fails when the rf bench scaled no wire resistor; an indented line is
       scaled.
     - tests/test_datasheet_table.py, tests/test_wires.py.
   * - X6 The wire scale's worst is picked one way only
     - The larger factor everywhere: x0.64 at fast_cold where the kit's minima allow 0.34 (the top
       vias) to 0.60 (Metal1); x2.71 at slow_hot against Metal1's 1.47.
     - remark
     - None: the extraction names no resistor by layer; the larger factor is the bound for NF and
       S21. The low side for the stability and match rows is not run.
     - None.
   * - X7 A noise density printed twice was overwritten
     - The test's own input printed one name twice with two values, and passed.
     - remark
     - A name printed twice fails.
     - tests/test_noise.py.
   * - X8 Route costs and route rows stay at typical wires
     - The routes bench reads signoff's netlist; each route-cost run re-trims, so a cost holds any
       code it moves.
     - remark
     - None for the rows (the budgets are at typical figures, as the architecture gives them);
       the route-cost table notes that each run re-trims.
     - make route-costs.
   * - X9 The replica copies a fixed Ls and Li
     - XRLS and XRLI follow the kit resistor's corner and their wiring the wire scale; Ls and Li
       are lumped at a fixed Q of 10.
     - remark
     - None: the lumped inductors are the specification's (Q of 10); the replica copies them at
       typical.
     - core_dc and dc at every corner.

Review of the change: the resonant Li (Y1 to Y5)
------------------------------------------------

One fresh reader, given only the specification and the change (M2 480 um at 0.25 um, Li 1.55 nH
resonating the cascode node, Ld 1.08 nH, Cfix and 4.75 um units, the replica's M2 copy on a level
shift, the rows interstage_at_band, replica_headroom and the bank's reach from the default code),
ran on a copy of the checkout at 9e0256e, on the core extracted with resistance at each corner's
wire scale: rf at the five corners and three crossings, dc at the five corners and five crossings,
codes at the five corners, startup at slow_cold and fast_cold, and a deck of its own for the
current transfer from d1 into M2 at typical. It did not run the mismatch samples, iip3, function,
kick, noise_shares, model, DRC or LVS. Binding figures it read: NF at most 2.99 dB, S21 at least
13.58 dB, S11 at most -11.2 dB, K at least 4.77, \|Z_d1\| at most 74.9 ohm, Re(Zin) at least 7.4 ohm,
tb 7 to 9 and tf 1 to 3, M1's Vds 0.43 to 0.50 V.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, figure
   * - Y1 The bank misses its 5% reach, and the rows were not in signoff/pending
     - codes bench: bank_high +4.89 (typical), +4.49 (fast_cold), +4.26% (ss_bcs_hot); bank_low
       -4.64, -4.98 (slow_hot), -4.26, -4.08%; the cap_bank comment still gave +5.01 to +6.47%.
       The reader's hand argument: over the five corners the reach spreads 1.24 times, inside the
       window's 1.30, so units about 1.2 times larger with Ld re-centred would fit.
     - serious
     - The rows stand in signoff/pending with their figures, and the cap_bank comment gives the
       drawn core's reach. Not re-sized: units of 1.23 times the capacitance meet both rows at the
       five corners (+5.22 to +6.47%, -5.00 to -6.15%), but put the two fast, worst-case crossings
       at +6.69 and +6.74%, over the 6.5% guard, and every larger unit drawn made the core taller
       than its 150 um or crossed the bank row's trunks (design notes, failure 40, with failure
       38's three attempts).
     - codes bench at every corner (rows bank_high, bank_low); make crossings at 9e0256e.
   * - Y2 interstage_at_band computes a formula, not the network's resonance
     - s2's admittance at 5.5 GHz (typical): G 39 mS against B 19.6 mS, a Q of 0.5; looking from d1
       into Li, 25.8 + j43.3 ohm. The reader's deck (1 A into d1, dl at AC ground): the current
       into M2 peaks at 4.0 to 4.4 GHz whatever Li is; at 5.5 GHz it is 0.919 with Li 1.55 nH,
       0.855 with 1 nH, 0.689 with a short.
     - serious
     - Partly agreed, not changed: the row holds the technique as the specification words it
       (Li resonating the cascode node's capacitance, measured as the Li study measures it), and
       the node's conductance (M2's source, 39 mS) makes that resonance broad, so the transfer has
       no peak at the band. What the technique buys at the band is the reader's 0.92 against 0.69
       of M1's drain current reaching M2, and in NF 0.20 to 0.27 dB against a short (the Li study).
       The comments and the design notes say the node's Q; no transfer row is added.
     - rf bench s2_resonance_ghz at every corner; make li-study at 9e0256e (design notes, the Li
       study); the reader's deck (not in the project).
   * - Y3 No replica_headroom row; the feed's headroom is thin
     - No row held m2copy_margin_v. The M2 copy's Vds - Vdsat reads 0.085 V at ss_bcs_hot and
       0.099 V at slow_hot; the PMOS feed into d2r 0.044 V at slow_hot (Vsd 0.305, Vdsat 0.261 V),
       0.067 V at the fast, best-case, 85 C crossing, 0.075 V at ss_bcs_hot.
     - lesser
     - Row replica_headroom added (dc.m2copy_margin_v at least 50 mV at every corner). The feed
       has no row: it stays saturated in every run (0.035 V least over the 30 seeds at slow_hot),
       and the core current after trim holds -2.6 to +1.3% over the 90 samples (dc bench at the
       three mismatch corners, 9e0256e's core).
     - dc bench at every corner, row replica_headroom; the dc bench's feed_margin_v.
   * - Y4 The core current drifts at the fast, best-case, 85 C crossing; a stale pending row
     - +2.44% after trim with no mismatch at that crossing (3.0732 against 3.0368 mA); pending
       still quoted +3.80% for the fast, worst-case, 85 C crossing, which now reads +1.55%.
     - lesser
     - The stale row is removed (design notes, the crossings). The 30 seeds at the fast,
       best-case, 85 C crossing were run: see the design notes, the cascode copy's headroom.
     - make crossings at 9e0256e; dc bench with 30 seeds at that crossing.
   * - Y5 Stale or contradicting records
     - The level shift given as 13.9 kohm (XRLV is 10.3); s2 about 530 fF in lna_stage (567 fF
       extracted); the pending row interstage_at_band said Li stays 1.0 nH; XRLI sized with the
       120 um cascode's wiring.
     - lesser
     - Corrected: lna_stage gives both figures, the design notes give XRLV's 10.3 kohm, the row
       interstage_at_band left signoff/pending (met), XRLI's comment says its wiring figure is the
       120 um layout's, not re-measured.
     - Read against the cells and signoff/pending.

The conditions behind the figures
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, figure
   * - Z1 The figures' conditions unstated
     - No supply, ground or input-level conditions stated; feed or ground inductance, or large
       inputs, fail binding rows.
     - serious
     - Stated in the datasheet's pins and operating conditions; the README points there.
     - No run in the project.
