# Durac: design failures met, with cause and fix

Each entry: what failed, where it was seen (block bench or whole-macro bench, corner), the cause,
and the fix or the state it is left in. Figures name the run that made them.

## Error amplifier (durac_ota, durac_miller)

1. **OTA offset sigma 1.53 mV** (40-sample mismatch run of the OTA alone, tt, W5 L10 pair, W1 L50
   sinks). Cause: the fold sinks' gm too close to the deliberately low input gm. Fix: sinks as eight
   W1 L10 in series, pair W6 L10: 1.24 mV.
2. **Mirror pole at 220 kHz** with the loads as four W1 L10 in series (bench phase 61 degrees at
   190 kHz). Fix: single W1 L10 loads (pole about 1.4 MHz); offset sigma 1.36 mV ±0.15 (40 samples).
3. **CTAT loop phase margin 37 degrees** (loop deck on stand-in cores, tt 27 C, Cc 0.9/3.6 pF,
   crossover 447 kHz). Cause: the CTAT loop's feedback factor is 12-32x the PTAT one, and the
   OTA lags more inside the loop than on its own bench. First step: Cc 2.5/8 pF, 47 degrees at
   231 kHz. Second step: a nulling resistor in series with each Miller cap (a left-half-plane zero
   near the crossover in place of the right-half-plane one at gm6/Cc).

## Generator start-up and operating point

4. **Loop deck found the zero-current state, then an unstable one** (lines at VSG 0.6 V, DC loop
   gain of negative sign, the OTA's second stage sourcing against the start-up pull), on a weak
   scratch start-up (20 nA pull, cut at VSG 0.65 V). Fix: the start-up pull strong enough to carry
   the lines past the OTA's own output range.
5. **Newton operating point fails** (gmin and source stepping) and ngspice falls back to a
   transient operating point, whose snapshot leaves 6.5 nA flowing in the CTAT Miller cap: VR-VD
   reads 5 mV, which is not the OTA's offset (29 uV on its own bench). The benches refuse a
   transient operating point.

## Compensation mirror (durac_slope_mirror, durac_level_mirror, durac_test_sense)

6. **Level-mirror NMOS input pair in triode** (self-cascode, cascode gate on ISUM): VDS 0.19 V
   against VDSsat 0.27 V, so the cascodes' drain difference reached the copy: IOUT/ISUM +0.85 % at
   4 uA, +0.37 % at 10 uA. Fix: an rppd (about 31 kOhm) between ISUM and the pair's gates, the
   cascodes' gates on ISUM: +0.10 % at 4 uA, +0.007 % at 10 uA.
7. **Wide-swing cascode bias from one strong-inversion diode** gave unit VSD 0.15-1.25 V over
   corners and ISUM 4-17 uA: the diode's overdrive follows sqrt(I) and mobility, the cascode's VSG
   does not. Fix: a stacked, self-biased diode line; every output unit sits at VSD equal to the
   line unit's VSG at every corner and current, with no bias branch.
8. **Whole-macro operating point took 7-75 s** (about 2,300 PSP devices, one per unit cell).
   Fix: each unit group (a bit, a copy, a core branch) is one instance of N one-micron fingers of
   the unit; the kit's mismatch model scales its draw with 1/sqrt(m w l), so the group draws as N
   averaged units, and the groups keep separate draws.
9. **1 MHz supply ripple 12-15 %/V on IOUT** (mirror bench with stand-in gate lines, three
   corners). Cause: the plan's ripple budget counted wire capacitance only; ISUM carried 191
   cascode drains (about 94 fF to the VDD-tied wells) and the output array node 383 (about
   230 fF), both held from VSS, so the whole ripple sat across them. Fix: a common-gate PMOS with a
   VDD-referenced gate between each array and its VSS-referenced load (the level mirror's steering
   pair serves as it), so the arrays' drains follow VDD.
10. **ITEST leaks 1.6 nA with test off** at ff, 3.6 V, 105 C (aim below 1 nA): 128 off test-copy
   cascodes leak about 8.7 pA each through the channel and 4 pA each through the drain junction.
   Longer cascodes (L 2 um) gave 0.94 nA but moved the I_C reading -0.13 % at ss, -40 C; reverted.
   Open; its share of itest_vs_load_pct at fast_hot is printed by the trim bench.
