# Durac: design review table

The findings of the plan's design review (R1-R12, in "Durac: design review of the plan"), and the
cases of a second review of the plan (S1), each with the test or run that answers it in this
project and its result at this landing. "Open" means that the test or run exists but does not
pass yet, or has not been run; the reason is given. Figures name the run that made them.

| finding | test or run | result at this landing |
|---|---|---|
| R1 OTA input polarity | netlist/durac_gen.sp wires PTAT INP=VB, INN=VA, CTAT INP=VR, INN=VD; loop bench prints vb_va_mv, vr_vd_mv, iout_ua and dc_sign_ptat/ctat (+1: negative feedback) | built; OTA polarity checked on its own bench (OUT rises with INP: dc sweep, tt). Open: the loop deck finds no Newton operating point, so dc_sign is not printed; the trim bench's first operating point (tt, 27 C) has VB-VA and VR-VD within 80 uV |
| R2 two loops 12-32x apart | durac_miller: one Miller cap a loop; loop bench prints pm, ugf, DC gain, gain margin of both loops at -40 and 105 C, each corner; start-up bench at slow_cold | built (Cc_P 2.5 pF, Cc_C 8.0 pF, ratio 3.2). Open: loop deck has no operating point; on a SPICE stand-in of the cores at tt, 27 C: PTAT 78.8 degrees at 98 kHz, CTAT 46.9 degrees at 231 kHz (below 55); a 60 kOhm nulling resistor in series with each Miller cap gave 83 and 90 degrees on that stand-in, not yet in the cell |
| R3 gate lines held to VSS at high frequency | folded first stage into a VDD-referenced load, PMOS second stage, Miller cap on CMP; trim bench prints ripple_vsg_pgp/pgc_mv_per_v (target 0.4 mV/V) at 1 MHz | built. Open: the trim bench stops before its ac run, so the gate lines' ripple is not printed |
| R4 1 MHz ripple budget | bits switched at the cascode gates; common-gate PMOS with VDD-referenced gate between each array and its VSS-referenced load; trim bench prints each wire load's share (ripple_cw_*), the rest, and their sum beside psr_1mhz_pct_per_v | built; on the mirror bench (stand-in lines, tt) the IOUT ripple fell from 12-15 %/V to 2.08 %/V (ss 2.37, ff 1.77). Open: the whole-macro figure (trim bench stops before its ac run) |
| R5 core uncascoded, copies cascoded | M1-M4 are the cascoded unit on VCP; the start-up brings VCP up; trim bench prints line_pct at every corner | built. Open: line_pct not measured (trim bench stops before its supply walk) |
| R6 level trim read an unreachable current | TEST_SEL=1x steers the output array from IOUT to ITEST; the trim bench trims from ITEST readings only and prints itest_vs_load_pct | built; on the mirror bench the array on ITEST and IOUT agree within 0.0004 % at three corners. Open: itest_vs_load_pct from the trim bench (the trim is not reached in the sign-off run) |
| R7 OTA biased from its own output | cross-bias: PTAT OTA tail on PGC, CTAT OTA tail on PGP; loop bench prints DC loop gain as wired; start-up bench at every corner | built (cross-bias). A0 122 dB on the OTA bench. A starved DC state with the real OTA was found and removed (start-up limiter 16 x W8 L1, docs/failures.md 5a). Open: start-up bench at every corner with the procedure's codes |
| R8 trim procedure accepted garbled readings | tests/test_trim.py with tests/cases/trim: swapped and reordered columns, one current read twice, a reading 5 % high, missing, duplicated, garbled, out-of-window readings, best code out of range, factor-of-2 and sign errors | met: every refusal case exits non-zero with its message; legal reorders give the same codes (pytest, this landing) |
| R9 benches that print a met figure after a failed run | benches/spice.py checks each analysis for a fresh plot of the expected length and refuses a transient operating point; trim bench re-applies codes and re-reads IOUT exactly, proves the temperature moved (I_P(105)/I_P(27) in 1.2..1.3), takes the deviation on a 5 C grid holding -40, 27, 105, runs ac at the corner's temperature; start-up bench fails unless the end is within 5 % of 10 uA; tests/test_measure.py | built; tests pass (pytest). The benches refuse a transient operating point and every ngspice error; the start-up bench refuses a start that is not from zero and an end off 10 uA by 5 %. Open: the re-read and temperature checks have not run on the whole macro (the trim is not reached in the sign-off run) |
| R10 offset target against the CTAT node pole | OTA pair W6 L10 (offset sigma 1.36 mV from a 40-sample run of the OTA alone; input capacitance estimated 0.1 pF); loop bench at slow_cold -40 C | built (pair W6 L10). Open: loop bench at slow_cold -40 C (no operating point) |
| R11 level-mirror pair drift | NMOS input pair as large single devices (sigma about 0.25 % estimated); tempco_mismatch row | built: input pair 480 um2 a device; gain-law drift <= 0.009 % over -40..105 C on the mirror bench (ff). Open: tempco_mismatch not measured |
| R12 operating point off centre | I_P about 4 uA, I_C about 6 uA, Q3 fed by a PTAT copy; trim bench prints slope_code, level_code at every corner and tc_dev_pct | built (I_P 4.14 uA, I_C 6.09 uA at tt 27 C on the generator bench). Open: codes and tc_dev_pct (the trim is not reached in the sign-off run) |
| S1 level trim accepts a garbled output reading | trim/procedure.py step 3 refuses a missing, non-finite or garbled reading, refuses a neighbour reading more than 2 % from the gain law's prediction from the LEVEL=128 reading, and fails the part unless the kept reading is within ±0.45 % of 10 uA; tests/test_trim.py test_level_garbled_first_reading_second_review_case (the tester returns 8.0 uA for a true 10.0 uA at LEVEL=128: refused) and the neighbour cases | met: fixed in the procedure, tests pass (pytest, this landing) |
