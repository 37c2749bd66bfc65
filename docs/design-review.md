# Durac: design review table

The findings of the design reviews ("Durac: design review of the plan": R1-R12 on the plan,
R13-R21 on the first circuit, R22-R26 on its repairs, R27-R31 on the signed-off macro, R35 on the
plan of the drawn macro), the case of a second review of the plan (S1) and a condition that the
corners left out (W1, result at this landing), each with the test or run that answers it in this
project and its result. Rows R1-R26 and S1 give their result at the landing of the model; rows R27-R31 and R35 at the landing of the drawn macro, from its sign-off
run (`make check` in .ci/run on a clean clone: every leaf drawn and extracted).
"Open" means that the test or run exists and does not pass yet, or has not been run; the reason
is given. Unless a row says otherwise, figures come from the sign-off run of this landing
(`signoff run signoff/durac.toml`, report in build/signoff/durac/), with the drawn core
(durac_cores, durac_ota, durac_miller) extracted and the other five leaves as schematics; "bench
run" names a run of the project's bench through the corner's header outside signoff, at this
landing.

| finding | test or run | result at this landing |
|---|---|---|
| R1 OTA input polarity | netlist/durac_gen.sp wires PTAT INP=VB, INN=VA, CTAT INP=VR, INN=VD; the loop bench prints dc_sign_ptat/ctat (+1: negative feedback) and refuses a state whose OTA inputs differ by over 1 mV; the op bench prints ota_in_max_mv (row op_balance); planted fault ota_inputs_swapped | met: dc_sign +1 for both loops in the four loop runs that reached an operating point (tt and slow_cold at 105 C open: kit model, docs/failures.md item 38); ota_in_max_mv 0.06-0.49 mV at three corners x three temperatures (op bench); the planted fault ota_inputs_swapped fails op_balance in the sign-off run (346 mV in a bench run, tt, 27 C) |
| R2 two loops 12-32x apart | durac_miller: Cc_P 1.35 pF, Cc_C 13.5 pF, each with a 22 kOhm rppd; loop bench at three corners x {-40, 105 C} | met where measured: pm_ptat 80.0-82.9, pm_ctat 91.7-107.8 degrees in four of six runs; tt and slow_cold at 105 C not measured (the kit's npn13G2 gives ngspice no operating point there, docs/failures.md item 38; bench runs at 102 C: 82.7/91.8 tt, 83.7/91.1 slow_cold) |
| R3 gate lines held to VSS at high frequency | folded first stage, PMOS second stage from VDD, Miller cap on CMP, rppd bodies on VDD; trim bench prints ripple_vsg_pgp/pgc_mv_per_v at 1 MHz | extracted core, its lines shielded to VDD (docs/failures.md item 36): 0.61/0.50 mV/V at tt, 0.60/0.64 at slow_cold, 1.78/1.74 at fast_hot (the 0.4 mV/V target is missed at all three, psr_1mhz still met); schematic at the last landing 0.20/0.34, 0.31/0.46, 2.39/1.57 |
| R4 1 MHz ripple budget | bits switched at the cascode gates; common-gate PMOS with VDD-referred gates; trim bench prints each wire load's share (ripple_cw_*), the rest, and their sum beside psr_1mhz_pct_per_v | met at three corners on the extracted core: psr_1mhz 1.84 %/V tt, 2.16 slow_cold, 0.89 fast_hot (8.72 %/V at tt before the lines were shielded to VDD, docs/failures.md item 36); the shares print in the trim bench's log |
| R5 core uncascoded, copies cascoded | M1-M4 the cascoded unit on VCP; trim bench prints line_pct (3.0..3.6 V at the corner's temperature) | met: line_pct 0.057 % tt, 0.022 % slow_cold, 0.210 % fast_hot |
| R6 level trim read an unreachable current | TEST_SEL=1x steers the output array to ITEST; the trim bench trims from ITEST readings only and prints itest_vs_load_pct | met: itest_vs_load_pct about 4e-6 % at three corners (bench runs) |
| R7 OTA biased from its own output | both OTAs on VBN, the start-up's supply-fed reference; ota bench prints ota_a0_db (row ota_gain); loop bench prints DC loop gain | met: A0 91.4-114 dB at three corners (ota bench) |
| R8 trim procedure accepted garbled readings | tests/test_trim.py with tests/cases/trim | met: every refusal case exits non-zero; legal reorders give the same codes (pytest) |
| R9 benches that print a met figure after a failed run | benches/steps.py refuses a fallback, a stopped transient, an aborted analysis, a missing figure or a short or garbled table; sweeps checked for length and ends; codes read again in a second process; I_P(105)/I_P(27) in 1.2..1.3; start-up bench refuses a dead end; tests/test_steps.py, tests/test_measure.py | met: tests pass; the checks print in the bench logs (ip_ratio_105_27, reread_ppm) |
| R10 offset target against the CTAT node pole | OTA pair 2 x W10 L5, input capacitance 108 fF (ota bench); loop bench at slow_cold -40 C | met: offset sigma 1.49 mV over 20 seeds (OTA deck outside signoff); pm_ctat at slow_cold -40 C in the report |
| R11 level-mirror pair drift | wide-swing cascoded NMOS input pair, two W24 L10 in series a side; tempco_mismatch | met: pair error sigma 0.193 % over 20 seeds (mirror deck outside signoff); tempco_mismatch 0.535 % worst of 20 |
| R12 operating point off centre | I_P 4.1 uA, I_C 6.1 uA at tt 27 C; Q3 on a PTAT copy; trim bench prints slope_code, level_code and tc_dev_pct | met: slope code 78 (tt, fast_hot), 79 (slow_cold), 71-87 over the 20 samples; tc_dev_pct 0.350-0.360 % at three corners |
| R13 code pins switch at 0.87 VDD | every code and test pin into VDD/VSS inverters with skewed switching points; cascode gate to its line through a PMOS pass and to VDD through a PMOS pull-up, break-before-make, an NMOS floor in the dead band; pins bench (rows pin_switch_*) | met: SLOPE0 and LEVEL0 switch at 0.557-0.615 VDD, TEST_EN at 0.471-0.498 VDD at three corners (pins bench, slow transient ramps up and down, which agree within 0.0002 VDD); 0.477-0.601 at the crossings (docs/crossings.md) |
| R14 a second self-biased loop | every line other than the generators' is a copy through a plain branch; op bench prints each line's current at three corners x three temperatures | met: every line live in the op bench's runs (vcp_line_ua, vbn_ref_ua printed in each) |
| R15 power-up stopped at 7.4 us | OTAs on VBN, which exists before the lines; start-up with a kick, hysteresis and injection into VA/VD; start-up bench at three corners | met: settle_us 9.17 (tt), 9.27 (slow_cold), 10.43 (fast_hot) after the ramp, trimmed codes; 5.64 and 16.31 at the crossings |
| R16 operating points only by continuation | plain ngspice decks, one process a step, .nodeset from the last solution; op bench row op_newton (named nodes alone) and op_full | op_full (direct Newton alone) met at seven of nine conditions (open at 105 C at tt and slow_cold: kit model, item 38); op_newton open: direct Newton from the named nodes alone fails at all nine (docs/failures.md, item 22) |
| R17 fold sinks below the tail | fold sinks 5 units against a 4-unit tail; ota bench prints ota_fold_min_na (row ota_fold) | met: 52.7-63.8 nA at three corners (ota bench) |
| R18 CTAT loop at 47 degrees | a nulling rppd with each Miller cap; loop bench | met where measured: pm_ctat 91.7-107.8 degrees (four runs) |
| R19 start-up 58 us | start-up bench | met: see R15 |
| R20 something switches near 102 C | start-up senses each line's VSG with hysteresis; op bench prints startup_inj_na (row op_startup_off) | met where printed: at most 0.045 nA (fast_hot, 105 C) in seven of nine op runs; not printed at 105 C at tt and slow_cold. The failure near 102-105 C is not a switch in the circuit: one diode-connected npn13G2 alone gets no Newton operating point at 104 C and above (hbt_typ) in ngspice (item 38) |
| R21 three schematic writers | one script, xschem/gen/draw.py, draws every leaf from its .cell device list; tests/test_schematics.py checks the committed schematics are its output | met |
| R22 lines referred to VSS would break the ripple limit | VCP, VBC, VCL and VBL are PMOS diode stacks from VDD sunk by NMOS copies; trim bench ripple shares at three corners | met on the extracted core (psr_1mhz 0.89-2.16 %/V at three corners, R4) |
| R23 half-current release against a 3x margin | the start-up trips at a few percent of the live current (16-finger sense against one unit) | met where the op ran: startup_inj_na 0.045 nA at fast_hot, 105 C |
| R24 fold rule met by the failing OTA | see R17 | met |
| R25 trim bench over its 2-minute budget | one process a step, the temperature grid by `dc temp` inside a step; the bench prints its time | met: 70 s at tt on one core (bench run, extracted core); reread_ppm 0.04-0.05, one mismatch draw in two processes |
| R26 a PMOS pass cannot pass a VSS-referred VCP | VDD-referred lines; the pins bench prints each cascode gate's on and off levels | pass overdrive 0.55-1.70 V at the corner ends (mirror decks outside signoff); pins bench: each switched gate at its line 3 us after the pin reaches VDD at tt and fast_hot, within 17 mV (SLOPE0) and 74 mV (TEST_EN) at slow_cold, where the pass has the least overdrive |
| R27 the hot end parked as a kit limit | every deck that solves at 60 C or more marks each npn13G2 of durac_cores off in .control before its first operating point (benches/fixture.py, npn_off; cold decks without: docs/failures.md item 43); pm_ptat, pm_ctat, op_full, op_startup_off and core_loops at 105 C at every corner | met: pm_ptat 81.2-83.4, pm_ctat 87.1-90.5 degrees at 105 C at the three corners; op_full = 1 at all nine conditions; startup_inj_na at most 0.043 nA (fast_hot, 105 C); core_loops met at every corner (durac_core.toml); op_newton still open (pending) |
| R28 supply current follows the supply and the process | each OTA biased from a cascoded unit copy of the other loop's line (PGX), a VBN start branch switched off once the copy is live; second stage 64 fingers, sized on psr_1mhz at slow_cold (docs/failures.md items 47-50, 54); trim bench prints idd at 3.0, 3.3 and 3.6 V at every corner; own row idd_supply | met: idd 80.6 / 80.7 / 80.9 uA at tt (3.0 / 3.3 / 3.6 V), 70.8 / 71.0 / 71.2 at slow_cold, 88.1 / 88.3 / 88.5 at fast_hot (limit 90; 70 at tt aimed at, missed: 64 fingers hold psr_1mhz at slow_cold); the OTAs biased before the lines (R15): power-up settled at every corner (14.6-24.0 us) and at both crossings (18.7, 18.1 us, bench runs), and on a 1 ms supply ramp live from VDD 1.80 V (tt) and 2.04 V (slow_cold; bench runs) |
| R29 the 1 MHz ripple rests on undrawn wiring | all five leaves drawn (layout/durac_mirrors.tcl) and extracted; durac_mirrors.toml row mirrors_ripple; every configuration simulates all eight extracted | met: psr_1mhz 2.51 (tt), 2.88 (slow_cold), 1.90 (fast_hot) %/V with every leaf extracted (6.41 %/V at tt on the first drawing of the mirrors: docs/failures.md items 51-54) |
| R30 a floating test pin kills the output | a 0.14-0.28 uA pull-down on each test pin in durac_test_sense (a sink copied from PGP); the pins bench powers the trimmed macro up with the three test pins open; own row test_pins_open | met: IOUT with the pins open within 1.3e-4 % of IOUT with them driven low at every corner; the open pins rest at picovolts |
| R31 DNL rows without mismatch, a yield on twelve patterns | rows slope_dnl_mismatch and level_dnl_mismatch over the 20 samples; the model bench prints yield_patterns; `make yield` runs the yield on 60 patterns | level met (0.541 LSB worst, limit 1); slope open: 0.740 LSB worst, 2 of 20 samples over 0.5 (pending, docs/failures.md item 56); the yield's patterns and the 60-pattern run in the datasheet |
| R35 ISUM and IOUT shielded to the wrong rail | ISUM, IOUT, VB, VB2 drawn over the substrate between VSS guards; the lines (PGP, PGC, VCP, VCL, VBL, VBC, PGL, AS, AR) over VDD wells between VDD guards; durac_top estimates the routes between leaves to both rails as drawn; extracted capacitances read from the extraction | met: ISUM 9.3 fF to VDD (budget 12: slope mirror 1.0, level mirror 6.2, route 2.1), IOUT 2.3 fF (budget 8); mirrors_ripple met at every corner (R29) |
| W1 1 MHz ripple judged at each corner's own point only | row psr_1mhz_ends (3.0/3.6 V, -40/105 C, every process); CPB, 9.1 pF PGL bypass (failures item 59) | met: 2.66 %/V worst (fast, -40 C, 3.0 V) |
| S1 level trim accepts a garbled output reading | trim/procedure.py step 3 refuses a missing, non-finite or garbled reading and a neighbour more than 2 % from the gain law; tests/test_trim.py | met (pytest) |
