* bias_dac: trimmed bias for the Wisla 5.5 GHz LNA core.
* Maintained by hand; its repeated unit lines were first typed out by a throwaway script that
* is not kept; the file is edited here, never regenerated.
*
* iref (50 uA from the SoC, flowing in) sets a binary-weighted current DAC:
*   I_dac = (26 + code) * iref/25, code = tb3..tb0 (tb0 the LSB), 0..15.
* Mid-scale is 33.5 units (between codes 7 and 8); code 0 is 0.776x and code 15 is 1.224x of
* it, steps of 1/33.5 = 3.0 %. The span is wider than +-20 % because the core current follows
* the DAC a little less than 1:1, least at slow MOS, 85 C and 1.08 V: with 27 fixed units the
* core current reached only +19.96 % there (design notes, failure 28). A PMOS mirror copies I_dac
* 23/3 x into a cascoded replica of the LNA input pair (M1 under M2) at 1:5 in size and 5/3 x into
* the diode that sets vbsf.
*   vb1  : gate voltage of M1 (through the core's Rb), from the replica; about 575 uA in the
*          replica, so 3.0 mA in M1.
*   vbsf : gate of the source follower's tail (80u/0.26u ng=16); 5.0 mA nominal.
*   vcas : gate of the cascode M2, from a level-shifted shunt on a resistor feed (see below).
* Supply current at typical, mid-scale: 0.89 mA with iref included (block bench, between codes 7
* and 8; 0.83 mA with the copy's drain at vb1: the vcas shunt now sinks 42 uA at typical, 20 before,
* and the mirror's outputs carry 6% more).
* Trim pins are static CMOS levels, 0 or vdd; a pin at vdd turns its bit on.
*
* Replica ratio, against the core sizes M1 = sg13_lv_nmos w=100u l=0.13u ng=25 and
* M2 = w=480u l=0.25u ng=120 (fingers of 4 um): the replica is 5 fingers of 4 um for M1 and 24 of
* 4 x 0.25 um for M2, i.e. 1:5 for both. If M1 or M2 is resized, keep the same finger width, length
* and ratio here.
*
* Matching: the DAC and reference are repeated unit instances (one mismatch draw each);
* the PMOS mirror and the replica are repeated kit instances. Finger widths are kept at or
* below 5 um: the kit's PSP cards give less current per micron on single fingers much wider
* than that (40 um as one finger gives 12 % less per um than 5 um fingers).
*
.subckt bias_dac iref tb0 tb1 tb2 tb3 vb1 vbsf vcas vdd vss
*
* ---- reference: iref -> Rr -> ng, low-voltage cascode mirror ----
* The cascode gates sit at iref = Vgs(unit) + iref*Rr and the unit gates at ng, so every
* unit (reference and DAC) has Vds = iref*Rr + Vgs(unit) - Vgs(cascode), about 0.2 V, the
* same on both sides at all corners (the cascodes run at the same density at the nominal
* code). Without it the DAC units' Vds follows vdd (through the PMOS diode) and, in a
* simulated cut with plain units, the DAC gain moved -2 %..+12 % over the corners;
* with it the DAC gain is +0.3 %..+1.2 % over the four corners.
XRR iref ng vss rppd w=1u l=19u  ; 5.0 kohm: iref*Rr = 0.25 V, keeps the reference cascode saturated (Vds = Vgs(c) - 0.25 V)
XCR1 ng iref xr vss sg13_lv_nmos w=10u l=0.5u ng=2  ; reference cascode: 2 of 25 uA each, same unit as the DAC's 3
XCR2 ng iref xr vss sg13_lv_nmos w=10u l=0.5u ng=2
XSR xr vdd yr vss sg13_lv_nmos w=12.5u l=0.13u ng=5  ; always-on dummy switch: 0.5 um a unit like the trim switches, same drop
XNR1 yr ng vss vss sg13_lv_nmos w=2u l=2u  ; reference units: 25 x 2 uA = iref. 2u/2u: moderate inversion, Vdsat ~0.1 V, sigma(Vt) 2 mV
XNR2 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR3 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR4 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR5 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR6 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR7 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR8 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR9 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR10 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR11 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR12 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR13 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR14 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR15 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR16 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR17 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR18 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR19 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR20 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR21 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR22 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR23 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR24 yr ng vss vss sg13_lv_nmos w=2u l=2u
XNR25 yr ng vss vss sg13_lv_nmos w=2u l=2u
*
* ---- DAC: fixed share of 26 units plus binary bits of 1, 2, 4, 8 units ----
XNF1 nf ng vss vss sg13_lv_nmos w=2u l=2u  ; fixed share, 26 units (0.776x of mid-scale)
XNF2 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF3 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF4 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF5 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF6 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF7 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF8 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF9 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF10 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF11 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF12 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF13 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF14 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF15 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF16 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF17 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF18 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF19 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF20 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF21 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF22 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF23 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF24 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF25 nf ng vss vss sg13_lv_nmos w=2u l=2u
XNF26 nf ng vss vss sg13_lv_nmos w=2u l=2u
XSF y vdd nf vss sg13_lv_nmos w=13u l=0.13u ng=2  ; always-on switch of the fixed share, 0.5 um a unit
XNB0_1 nb0 ng vss vss sg13_lv_nmos w=2u l=2u  ; bit 0: 1 unit
XS0 y tb0 nb0 vss sg13_lv_nmos w=0.5u l=0.13u  ; switches scaled 0.5 um a unit: equal drop (few mV) on every bit
XNB1_1 nb1 ng vss vss sg13_lv_nmos w=2u l=2u  ; bit 1: 2 units
XNB1_2 nb1 ng vss vss sg13_lv_nmos w=2u l=2u
XS1 y tb1 nb1 vss sg13_lv_nmos w=1u l=0.13u
XNB2_1 nb2 ng vss vss sg13_lv_nmos w=2u l=2u  ; bit 2: 4 units
XNB2_2 nb2 ng vss vss sg13_lv_nmos w=2u l=2u
XNB2_3 nb2 ng vss vss sg13_lv_nmos w=2u l=2u
XNB2_4 nb2 ng vss vss sg13_lv_nmos w=2u l=2u
XS2 y tb2 nb2 vss sg13_lv_nmos w=2u l=0.13u
XNB3_1 nb3 ng vss vss sg13_lv_nmos w=2u l=2u  ; bit 3: 8 units
XNB3_2 nb3 ng vss vss sg13_lv_nmos w=2u l=2u
XNB3_3 nb3 ng vss vss sg13_lv_nmos w=2u l=2u
XNB3_4 nb3 ng vss vss sg13_lv_nmos w=2u l=2u
XNB3_5 nb3 ng vss vss sg13_lv_nmos w=2u l=2u
XNB3_6 nb3 ng vss vss sg13_lv_nmos w=2u l=2u
XNB3_7 nb3 ng vss vss sg13_lv_nmos w=2u l=2u
XNB3_8 nb3 ng vss vss sg13_lv_nmos w=2u l=2u
XS3 y tb3 nb3 vss sg13_lv_nmos w=4u l=0.13u
XCD1 pd iref y vss sg13_lv_nmos w=10u l=0.5u ng=2  ; DAC cascode: 3 units for 33.5 units of current (mid-scale), near the density of the reference's 2 for 25
XCD2 pd iref y vss sg13_lv_nmos w=10u l=0.5u ng=2
XCD3 pd iref y vss sg13_lv_nmos w=10u l=0.5u ng=2
*
* ---- PMOS mirror: diode 3 units, replica 23 units (23/3 x), vbsf 5 units (5/3 x) ----
* 40u/4u in 5 um fingers: weak-to-moderate inversion, so the replica branch (Vsd = vdd - d2r,
* the M2 copy's drain, 0.36 V at slow_cold) stays saturated. L = 4 um for output resistance: the
* replica branch's Vsd moves with the supply against the diode's fixed 0.56 V; at L = 2 um that
* cost -1.3% of Icore after trim (the slow_cold core_current row missed at -4.2%), at 4 um -0.8%.
* The replica's level shift (below) lowers the branch's Vsd at slow_cold from 0.365 to 0.340 V
* (0.14 V over its Vdsat), but takes its current from a share of the vcas shunt's, which falls with
* the supply: the core current's drift from 1.2 to 1.08 V with slow MOS is -0.16% at 27 C and -0.23%
* at -40 C, against -1.56% and -1.41% with the copy's drain at vb1 (schematic, tb = 8).
XPD1 pd pd vdd vdd sg13_lv_pmos w=35u l=4u ng=8  ; diode units 35 um against the outputs' 40: 6.3% more in the outputs than at 37.2 um, which returns what the level shift's sink (XMLV) takes from the replica; untrimmed core current -0.5 to -3.9% at the five corners (schematic)
XPD2 pd pd vdd vdd sg13_lv_pmos w=35u l=4u ng=8
XPD3 pd pd vdd vdd sg13_lv_pmos w=35u l=4u ng=8
XPR1 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8  ; replica feed into the M2 copy's drain d2r: 23 units of 25 uA, 575 uA at mid-scale (see the replica below)
XPR2 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR3 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR4 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR5 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR6 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR7 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR8 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR9 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR10 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR11 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR12 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR13 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR14 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR15 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR16 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR17 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR18 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR19 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR20 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR21 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR22 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPR23 d2r pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPS1 nsf pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8  ; vbsf feed: 5 units of 25 uA, 125 uA at mid-scale
XPS2 nsf pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPS3 nsf pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPS4 nsf pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XPS5 nsf pd vdd vdd sg13_lv_pmos w=40u l=4u ng=8
*
* ---- replica of the core, 1:5 in size: M2 copy over Li's DC drop over M1 copy ----
* The copies stand in the bias row beside XRLI and XRLS, each drawn as one PCell of its units (6 and
* 5 fingers) and wired as M2 and M1 are: every strip on Via1 and Via2 along its length into a bus,
* each bus landing on its resistor's pad over the pad's width (layout/wisla_core.py). Their wiring on
* the core extracted with resistance, typical wire figures: M1's copy's sources to XRLS 2.02 ohm and
* XRLS's vss end to the vss pin 0.95 ohm (a Metal2 to Metal4 plate over the pad and a tower into the
* TopMetal2 ground over it), 2.97 ohm beside the 5 x 0.40 = 1.98 ohm that copies M1's s1 route, so
* XRLS takes the rest of 5 x (Ls's 2.42 + 0.40) = 14.1 ohm; the Li copy's wiring 2.07 + 2.19 = 4.25
* ohm and XRLI the rest of 5 x (Li's 3.46 + d1's 0.58 + s2's 0.35) = 21.9 ohm. The copies' wiring
* scales with the corner's wire figures (0.64 to 2.71 x) as M1's routes do; its 1 ohm over the copy
* of s1 moves the core current by under 1.5% between wire corners.
* The feed comes down its own trunk onto the M2 copy's drains (d2r): no feed current runs on the
* track between the taps that sense vb1 (the M1 copy's gates, Rb), which earlier set the core
* current 9% high (design notes, failure 27).
* The feed is 23 units (575 uA). With the 120 um cascode and the copy's drain at vb1, the untrimmed
* core current on the extraction with resistance at each corner's wire scale (core_dc; dc at
* ss_bcs_hot) was -1.5% typical, -0.1% slow_hot, -2.5% slow_cold, -1.4% fast_cold, -3.6%
* ss_bcs_hot; 24 units would add about +4.3% to each. With the 480 um cascode and the level shift,
* on the schematic (dc bench, tb = 8): -1.6% typical, -0.5% slow_hot, -0.6% slow_cold, -3.9%
* fast_cold, -1.3% ss_bcs_hot, trimmed at tb 8 to 9; the DAC spans -21.2 to -22.5% and +20.5 to
* +22.2% at the five corners (codes bench, schematic).
* Diode connection from the top of the replica cascode through a level shift: the M2 copy's drain
* d2r sits S = I_s x XRLV above vb1 = Vgs(M1 copy), where I_s is the current that XMLV sinks from
* vb1. The copy of M2 has its gate at vcas, so its Vds is vb1 + S - (vcas - Vgs(M2 copy)): with
* its drain at vb1 itself (S = 0), the wide cascode's low Vgs left it at 0.04 to 0.14 V against a
* Vdsat of 0.15 to 0.22 V (480 um at 0.25 um; schematic, dc bench) everywhere but with slow MOS
* when cold (design notes, the cascode copy's headroom). With the shift, M1's copy
* sees vcas - Vgs(M2 copy) - the Li and Ls drops, as M1 does, at every supply, while the copy
* stays saturated.
* The shift's current is a share of the vcas shunt's: XMLV is one finger of XMSH's two, on XMSH's
* gate, so I_s is 0.37 to 0.40 of what the shunt sinks (XMLV's drain sits at vb1, under XMSH's at
* vcr). The shunt sinks most where vcas is held at its level far below vb1 + Vgs(M2 copy) + the
* copy's Vdsat (fast MOS, hot, high supply), and least where the supply holds vcas (1.08 V with
* slow MOS when cold), where the copy has headroom and the feed has least. Schematic, diagnostic
* operating points at tb = 8: S = 21 mV at slow_cold (I_s 1.9 uA), 65 mV slow_hot, 163 mV typical,
* 279 mV fast_cold (I_s 30 uA), 60 mV ss_bcs_hot, 20 mV at the slow cold crossings and 181 to 344
* mV at the fast ones; dc bench after trim: the copy's Vds - Vdsat 0.087 to 0.281 V at every corner
* and crossing run (0.071 V least over 30 mismatch seeds at slow_hot), the feed's Vsd 0.34 to 0.43 V.
* I_s leaves the replica (at most 5% of its current, at fast MOS and 1.32 V) and falls with the
* supply, so it also offsets the feed's drift with the supply (see the PMOS mirror).
XM2R1 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u  ; M2 copy: 24 fingers of 4 x 0.25 um against M2's 120 (1:5); drain at d2r, S above vb1
XM2R2 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R3 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R4 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R5 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R6 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R7 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R8 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R9 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R10 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R11 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R12 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R13 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R14 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R15 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R16 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R17 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R18 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R19 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R20 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R21 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R22 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R23 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XM2R24 d2r vcas s2r vss sg13_lv_nmos w=4u l=0.25u
XRLI s2r d1r vss rppd w=7.1u l=0.5u  ; 28.1 ohm unextracted (10.8 um, 18.5 ohm, copied Li at 1 nH): with the Li copy's wiring (4.25 ohm as measured on the 120 um cascode's layout, not re-measured since), about 5 x (Li's 5.36 ohm DC at 1.55 nH, Q 10, + d1's 0.59 and s2's 0.30 ohm of route, routes bench) = 31.2 ohm; the core current after trim lies within -1.5 to +2.4% of its trim condition at the six crossings (make crossings at 9e0256e)
XM1R1 d1r vb1 s1r vss sg13_lv_nmos w=4u l=0.13u  ; M1 copy: 5 fingers of 4 um against M1's 25 (1:5)
XM1R2 d1r vb1 s1r vss sg13_lv_nmos w=4u l=0.13u
XM1R3 d1r vb1 s1r vss sg13_lv_nmos w=4u l=0.13u
XM1R4 d1r vb1 s1r vss sg13_lv_nmos w=4u l=0.13u
XM1R5 d1r vb1 s1r vss sg13_lv_nmos w=4u l=0.13u
XRLS s1r vss vss rppd w=17.2u l=0.5u  ; 11.1 ohm (11.6 unextracted): with its 2.97 ohm of wiring, 5 x (Ls's 2.42 ohm DC at 0.7 nH, Q 10, + s1's 0.40 ohm of route)
XRLV d2r vb1 vss rppd w=0.5u l=20u  ; level shift: 10.3 kohm (rppd 0.5 um as XRSF and XRC), S = I_s x 10.3 kohm: 0.28 V at the 30 uA of fast MOS, -40 C and 1.32 V leaves the feed 0.23 V over its Vdsat; 13.9 kohm with XD1 at 1.2 um left it 0.045 V over at fast MOS, 85 C, 1.08 V
XCLV d2r vb1 cap_cmim w=18u l=18u  ; 0.5 pF across XRLV: vb1 follows d2r at the loop's crossover; without it XRLV and CB1 (2 pF) put a pole at 8 MHz in the diode loop: vb1 overshot 32% on the block bench's 5 uA step into d2r (a copy of the bench with XCLV left out); with it a doublet at 6 and 31 MHz, and no overshoot at the four corners of the block bench
XMLV vb1 gsh vss vss sg13_lv_nmos w=4u l=0.13u  ; the shift's sink: one 4 um finger on the shunt's gate (XMSH is two), I_s 0.37 to 0.40 x the shunt's current
XCB1 vb1 vss cap_cmim w=36.3u l=36.3u  ; 2 pF: vb1's decoupling; with XCLV to d2r, whose impedance is the replica's 1/gm (about 200 ohm), a pole near 300 MHz; Rb (46 kohm) and g1 filter further
*
* ---- vbsf: diode of the tail's length, RC-filtered ----
XNSF nsf nsf vss vss sg13_lv_nmos w=2.27u l=0.26u  ; tail 80u/0.26u ng=16 is 36x this diode by width, 38-40x simulated (narrow-width effect): 5.0 mA at 129 uA (2.15 um before the PMOS diode went to 36 um, which gives the vbsf feed 3.3% more)
XRSF nsf vbsf vss rppd w=0.5u l=38u  ; 19 kohm, no DC current (tail gate): keeps the diode's noise off the tail
XCSF vbsf vss cap_cmim w=36.3u l=36.3u  ; 2 pF: 19 kohm x 2 pF, pole at 4 MHz
*
* ---- vcas: a level-shifted shunt from a resistor feed, then an RC ----
* The shunt XMSH holds vcr at Vgs(XMSH) + Vgs(XD1), XD1 a diode-connected NMOS carrying two DAC
* units (4 uA): about 1.08 V at typical and 27 C. Above that level the feed resistor's current goes
* to ground through XMSH; below it (1.08 V supply with slow MOS when cold) XMSH turns off and vcr
* is vdd less the 4 uA of the level shift in the feed, 20 mV. Both parts of the level are NMOS
* gate voltages, so vcas follows the devices' threshold over process and temperature, as vb1 and
* M2's Vgs do: with the 480 um M2 at 0.25 um, M1's Vds is 0.44 to 0.50 V after trim at the
* corners and crossings run (schematic). The shunt's current also sets the replica's level shift (XMLV, above).
* A level shift drawn as an rhigh resistor instead (attempt 2 of design
* note 9) moved with that resistor's +-25% spread: M1's Vds fell to 0.23 V with slow MOS and
* best-case resistors at 85 C. The shunt's local loop has a gain of gm*Rp, about 1.7 to 3.4.
* Runs: a diagnostic deck of the whole circuit at tb = 8 and the dc and startup benches (design
* notes, failure 9).
XRP vdd vcr vss rppd w=1u l=19u  ; 5.0 kohm feed from vdd
XMSH vcr gsh vss vss sg13_lv_nmos w=8u l=0.13u ng=2  ; shunt: sinks what the feed brings above the set level
XD1 vcr vcr gsh vss sg13_lv_nmos w=1.4u l=3u  ; level shift: Vgs at 4 uA; W/L 0.47 (0.17 with the copy's drain at vb1) puts the level about 0.11 V lower (vcas 0.97 V at typical, 1.08 before), so that the shunt, and with it the replica's shift, conducts at slow MOS and 85 C too: the M2 copy's margin 0.097 V at slow_hot, 0.087 V at ss_bcs_hot (0.059 and 0.045 V at 1.0 um)
XNS1 gsh ng vss vss sg13_lv_nmos w=2u l=2u  ; level-shift current: two units of the DAC's reference gate, 4 uA whatever the code
XNS2 gsh ng vss vss sg13_lv_nmos w=2u l=2u
XRC vcr vcas vss rppd w=0.5u l=38u  ; 19 kohm, no DC load: filters the shunt's noise off M2's gate
XCC vcas vss cap_cmim w=36.3u l=36.3u  ; 2 pF: 19 kohm x 2 pF, pole at 4 MHz
.ends bias_dac
