# Wisla: the project's review table

One row per finding of the design review of the plan (R1 to R10) and of the second review (S1):
the test or run that shows it, its figure, and whether it is open or closed. Figures are from the
schematic (MOS form rfmode=0) on the runs named; "four corners" means typical, slow_hot, slow_cold
and fast_cold, each from `signoff sim signoff/wisla.toml BENCH --corner CORNER` on the design as
committed with this table. A finding whose run needs the drawn and extracted core stays open.

| finding | test or run | figure | status |
|---|---|---|---|
| R1 Li makes M1's drain inductive: Miller capacitance, negative input resistance | rf bench, four corners: worst \|Z_d1\| in band (row zd1), least Re(Zin) into the core 0.1 to 20 GHz at five code pairs (row rezin), Rollett rows at five code pairs; kick bench, four corners (row kick_ring); the with-and-without-Li run in docs/design-notes.md | \|Z_d1\| at most 52.0 ohm (slow_hot, limit 80); Re(Zin) at least 16.9 ohm (fast_cold); K at least 57; \|delta\| at most 0.9955 (fast_cold, at 0.1 GHz where both ports are AC-coupled); ring ratio at most 5e-6; Li costs 0.03 dB of NF and 0.4 dB of S21 at typical | closed on the schematic; open on the extracted core (layout phase), and open on whether Li can be made to pay (docs/design-notes.md) |
| R2 M1's drain swing and Li's DC drop set IIP3 | iip3 bench at typical; M1's Vds from the dc bench at four corners and 30 seeds (row m1_headroom) | IIP3 -7.1 dBm (limit -12); M1's Vds at least 0.345 V (slow_cold, worst seed; limit 0.3) | closed on the schematic |
| R3 the gain numbers overshoot and cost IIP3 | rf bench (s21, peak rows) at four corners, trimmed and untrimmed peak beside; iip3 bench | S21 13.1 dB typical, 12.4 dB slow_hot, 13.8 dB slow_cold, 13.2 dB fast_cold (row 11 dB); peak within 37 MHz after trim; IIP3 -7.1 dBm | closed on the rows; open against the plan's 15 dB typical target (13.1 dB, not a limit) |
| R4 Rb's noise share | Rb = rhigh 0.5 x 14 um (about 46 kohm); noise_shares bench at four corners (each device's share of F - 1; row rb_noise holds Rb's share to the plan's 0.03); the bench fails if Rb or Rsh makes no noise | Rb's share 0.012 of F - 1 at typical, 0.014 at slow_hot; NF 2.38 dB typical, 2.82 dB slow_hot | closed for the circuit; Rb in the model is open (the model is not built) |
| R5 the MOS form differs between schematic and extraction | rf bench prints mos_rfmode = 0 and rg_m1_ohm = 0.81 beside every NF and S figure; M1's gate resistance is an explicit element in the top level | form rfmode=0 everywhere; Rg 0.81 ohm (0.31 ohm from 25 fingers of 4 um at 3 ohm/sq, 0.5 ohm contacts and vias) | open: the schematic-against-extracted NF run needs the layout |
| R6 the bias replica must see M1's Vds | cascoded 1:5 replica in bias_dac; dc bench at four corners and 30 seeds (row core_current), codes chosen and untrimmed error beside | after trim -3.5% to +2.6% over the three mismatch corners and 30 seeds each (limit 4%); chosen tb 5 to 12 (never a rail); untrimmed -11.3% to +9.2% | closed on the schematic |
| R7 trim at the production condition, then hold the codes | benches trim at 27 C and 1.2 V with the corner's process and passives (trim_temp_c, trim_vdd_v printed), then measure at the corner's temperature and supply; tests/test_trim.py | printed by rf: trim_temp_c = 27, trim_vdd_v = 1.2 | closed |
| R8 the trim search can pick a wrong answer | tests/test_peak.py (maximum at either end, broad noisy peak, NaN), tests/test_trim.py (ties to the lower code, a repeated value, NaN, a missing code), tests/test_sparams.py (worst of unequal values in both orders, NaN) | pytest: all pass | closed |
| R9 one mismatch sample must be one draw | dc bench: the trim and the figures of a sample in one ngspice session (alterparam, reset, option temp); code 0 at the production condition is read again at the end and must repeat to 1e-9, or the bench fails | repeats exactly in every run of the three mismatch corners | closed |
| R10 undecoupled bias nodes add noise | vb1, vbsf and vcas each with 4 pF (vbsf and vcas behind 19 kohm); noise_shares bench | the bias block's share of F - 1: 0.0001 at typical | closed on the schematic |
| S1 no row checks the trim ranges or bit order (second review, case 1) | codes bench at four corners: Icore over all 16 tb codes and the drain tank's resonance over all 8 tf codes (rows dac_low, dac_high, dac_steps, dac_steps_max, bank_high, bank_low, bank_steps, bank_steps_max); planted fault dac_bits_swapped (tb1 and tb2 swapped where the core instantiates bias_dac), which the dac_steps row must catch | DAC -18.8% to -17.5% at code 0, +17.1% to +18.4% at code 15, steps 0.98 to 1.02 of their mean; bank +5.8% to +6.2% at code 0, -4.9% to -5.3% at code 7, steps 0.85 to 1.15 of their mean | closed on the schematic |

## S1, the case as it held for the plan

An exhaustive trim search finds a working code even where the DAC's bits are swapped (codes 0, 8
and 15 and all 16 levels survive) or where the bank reaches only half its range (a peak 230 MHz
high still ends within 200 MHz), so the binding rows alone would pass both faults. The project's
own rows on transistors now hold the DAC's span and rising equal steps and the bank's reach and
falling steps at every corner, and a planted swap of two DAC bits fails the step row.
