# Durac datasheet

Durac is a trimmed 10 uA bias-current reference macro for the 3.3 V analog domain of an
optical-link transceiver, at transistor level on the IHP SG13G2 kit (sg13_hv MOS, npn13G2, rppd,
cap_cmim). It sums a PTAT current and a CTAT current in a temperature and process compensation
current mirror, the technique of B.-D. Yang et al., "An Accurate Current Reference using
Temperature and Process Compensation Current Mirror": a 7-bit mirror sets the CTAT share and so
the temperature slope, an 8-bit mirror sets the level. The codes come from a test-floor procedure
that reads the two generator currents and then the output itself on one tester pin (ITEST). After
trim the output is to hold 10 uA within ±1.5 % from -40 to 105 C while the supply ripples.

Every figure in this file is either a limit of the specification (signoff/durac.limits.toml) or is
named with the run that made it. Results are in "Results by view"; the plots are generated files
(see "Plots").

## Blocks

| block | what it does |
|---|---|
| PTAT generator (durac_cores, durac_ota, durac_miller) | a diode-connected npn13G2 pair at 1:8 with R_PTAT, forced by a two-stage Miller OTA; gate line PGP |
| CTAT generator (same cells) | one npn13G2 diode across R_CTAT, forced by an identical OTA; gate line PGC |
| start-up (durac_startup) | senses each gate line and pulls it live while the generators are dead; lets go after start |
| cascode bias (durac_cascode_bias) | VCP, about 1.2 V below VDD, from a PMOS diode stack sunk by a copy of I_PTAT |
| slope mirror (durac_slope_mirror) | ISUM = I_PTAT + SLOPE/64 x I_CTAT, cascoded, 7 bits |
| level mirror (durac_level_mirror) | IOUT = ISUM x (128 + LEVEL)/256, cascoded, 8 bits; in test mode 1x the output array is steered from IOUT to ITEST |
| test sense (durac_test_sense) | copies of I_PTAT and I_CTAT switched to ITEST |

Each generator's PMOS gate lines follow the supply at high frequency (the OTA's Miller cap returns
to a VDD-referenced node), so the copies' gate-source voltages, and the output, carry little of a
supply ripple.

## Pins (durac_top)

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 3.0-3.6 V |
| IOUT | out | 10 uA sourced into the load (see "Operating conditions") |
| ITEST | out | tester pin; open while TEST_EN = 0 |
| SLOPE6..SLOPE0 | in | CTAT share = SLOPE/64 (0..1.98); static 3.3 V CMOS, each into a VDD/VSS inverter pair |
| LEVEL7..LEVEL0 | in | gain = (128 + LEVEL)/256 (0.5..1.496); static 3.3 V CMOS |
| TEST_EN, TEST_SEL1, TEST_SEL0 | in | TEST_EN = 1: TEST_SEL = 00 puts a copy of I_PTAT on ITEST, 01 a copy of I_CTAT, 1x the output array itself (steered from IOUT to ITEST, so IOUT carries none of it) |

Untrimmed codes: SLOPE = 64 (CTAT share 1), LEVEL = 128 (gain 1). The macro holds no code: the
codes are static pins (a fuse read path is a later addition).

## Operating conditions

| condition | range | note |
|---|---|---|
| supply VDD | 3.0 to 3.6 V | one supply; the trim is taken at 3.3 V |
| temperature | -40 to 105 C | |
| load on IOUT | a diode-connected sg13_hv NMOS, W 4 um, L 1 um, with 2 pF of route | the load of every bench |
| IOUT compliance | 0.4 V to VDD - 1.2 V | design range of the plan (architecture), not a measured figure |
| code and test pins | static rail levels, 0 V or VDD | switching point required within 0.35-0.65 VDD at every corner; the benches drive each pin from VDD or VSS through 1 kOhm |
| ITEST, tester side | held at 1.0 V through 1 kOhm by the tester's source, whose current is the reading | open (not driven by the macro) while TEST_EN = 0 |
| supply current | limit 90 uA at typical, trimmed codes, test mode off, IOUT excluded | specification row idd |

## Specification (limits; the results are in "Results by view")

After trim, at 3.3 V unless stated (signoff/durac.limits.toml):

| row | limit |
|---|---|
| iout_27c, iout_27c_mismatch | output at 27 C within ±0.5 % of 10 uA at every corner and in a 20-sample mismatch run, each sample trimmed |
| tempco, tempco_mismatch | output within ±1.0 % of its 27 C value from -40 to 105 C |
| line_reg | output change from 3.0 to 3.6 V at most 0.5 % at the worst corner |
| psr_1mhz | supply-to-output sensitivity at 1 MHz at most 3 % of the output per volt of ripple |
| psr_20mhz (stretch) | the same at 20 MHz |
| pm_ptat, pm_ctat | each OTA loop at least 55 degrees of phase margin at every corner and both temperature ends |
| settle | output within 1 % of its final value 30 us after a 10 us supply ramp |
| idd | supply current, IOUT excluded, at most 90 uA at typical |
| model_agree | model and transistors agree within 0.4 % on trimmed output over temperature at typical |
| model_yield (stretch) | model trim yield inside ±1.5 % at least 99 % of 200 samples |

## Trim procedure for the test floor

The procedure is `python3 -m trim` (trim/__main__.py, trim/procedure.py), run from the
repository root with Python 3, numpy and scipy. The trim benches call the same functions; only
the reader of currents differs. A refused part prints `trim: error: ...` and exits with status 2:
it fails trim. Every reading is a current into the tester's 1.0 V source on ITEST, in amperes.

1. **Set up.** VDD 3.3 V. ITEST held at 1.0 V through 1 kOhm. Codes at their untrimmed values
   (SLOPE = 64, LEVEL = 128), as the trim bench reads them.
2. **Read the generators at three temperatures.** At -40, 27 and 105 C (each within ±3 C), with
   TEST_EN = 1: TEST_SEL = 00, read I_PTAT on ITEST; TEST_SEL = 01, read I_CTAT. Write one CSV,
   a header line with a column `temp_c` and two current columns (any names, any order), one row a
   temperature (any order); a line starting with `#` is a comment. Example (the synthetic test
   case tests/cases/trim/code71.csv, straight-line currents made by
   tests/cases/trim/make_cases.py, not a measured part):

       # generated by tests/cases/trim/make_cases.py: k = 1.1107, slope code 71
       temp_c,i_ptat_a,i_ctat_a
       -40.0,3.29952e-06,6.3106999999999996e-06
       27.0,4.2e-06,5.5e-06
       105.0,5.24832e-06,4.5562e-06

3. **Pick the slope code.**

       python3 -m trim slope readings.csv

   On the example it prints:

       slope_code = 71
       k_best = 1.11074
       predicted_dev_pct = 0.0125

   It tells the two columns apart by their slopes (swapped columns give the same code) and refuses
   a missing, duplicated or garbled reading, fewer than three temperatures, a current outside its
   window (I_PTAT ±35 % of 4 uA, I_CTAT ±20 % of 6 uA at 27 C), a slope outside +2500..+3800 ppm/K
   (I_PTAT) or -2800..-1500 ppm/K (I_CTAT), a quadratic term over 0.6 % at either end, a best code
   outside 1..126, and a predicted deviation over 0.6 % at the chosen code.
4. **Read the output and pick the level code** at 27 C, 3.3 V: set SLOPE to the slope code,
   TEST_EN = 1, TEST_SEL = 10 (the output array on ITEST). The procedure reads LEVEL = 128 first,
   predicts the level code from the gain law (128 + LEVEL)/256, reads that code and its two
   neighbours and keeps the reading closest to 10 uA. With the tester under a command that sets
   LEVEL to its last argument and prints the ITEST current in amperes:

       python3 -m trim level --reader "COMMAND"

   or from readings already taken, a CSV with the header `level,i_out_a`:

       python3 -m trim level --table level.csv

   A table must hold LEVEL = 128 and the predicted code with both neighbours; the predicted code is
   round(256 x 10 uA / I(128)) - 128, and a table without one of the three is refused with the
   missing code named. Example (synthetic: an ideal level mirror whose ISUM is 9.8 uA, as in
   tests/test_trim.py; not a measured part):

       level,i_out_a
       128,9.800000e-06
       132,9.953125e-06
       133,9.991406e-06
       134,1.002969e-05

   prints

       level_code = 133
       first_reading_ua = 9.80000
       kept_error_pct = -0.0859

   It refuses a missing or garbled reading, a reading more than 2 % from what the first reading
   and the gain law give, a predicted code whose neighbours leave 0..255, and a kept reading more
   than 0.45 % from 10 uA.
5. **Apply the codes.** SLOPE and LEVEL at the two codes, TEST_EN = 0: the output is on IOUT.

## Plots

Generated by `python3 docs/plots.py RUN_DIR MODEL_CSV docs --label "TEXT"` from a sign-off run's
spec folder (RUN_DIR, written by `make check`) and the model bench's per-sample record
(MODEL_CSV); each plot's footnote names the run and the view that made it. They are generated
files: regenerate them, never edit them. The three below were made by `make plots` from the
sign-off run of commit 84c0496 (`make check`), the transistor figures on the extracted core.

- docs/trimmed_vs_temp.png: the trimmed output (uA) against temperature, -40..105 C at 3.3 V, at
  tt, slow_cold and fast_hot (each trimmed by its own procedure), with the 10 uA ±1.5 % band.
- docs/error_histogram.png: untrimmed error at 27 C beside trimmed worst error over -40..105 C
  (max |I(T)/10 uA - 1|): the model's samples as bars, the 20 transistor mismatch samples as a line
  and ticks.
- docs/ripple_vs_freq.png: output ripple, 100 |i_ac| / I_dc per volt of VDD ripple, against
  frequency from 1 kHz to 100 MHz at each corner's supply and temperature, with the 3 %/V limit.
- docs/core_layout.png: the drawn core (`make picture`, layout/core_png.py).

![trimmed output against temperature](trimmed_vs_temp.png)

![untrimmed and trimmed error](error_histogram.png)

![supply ripple to output against frequency](ripple_vs_freq.png)

![the drawn core](core_layout.png)

## Results by view

Three views, each figure with the run that made it:

- **extracted**: the sign-off run of commit 84c0496 (`make check`: `signoff run
  signoff/durac.toml`, spec 670 s on 8 cores). The drawn core (durac_cores, durac_ota,
  durac_miller) is simulated as its extracted view; the start-up, cascode bias, both mirrors and
  the test sense are not drawn and are simulated as schematics.
- **schematic**: `signoff sim signoff/durac.toml BENCH --schematic --samples 0` for the trim,
  start-up and loop benches on the circuits of commit 84c0496 (every leaf a schematic; the drawn
  core's schematics carry no wire loads, the mirrors' and the top's estimated ones stay), run
  outside CI.
- **model**: the model bench (benches/model_bench.py) in the same sign-off run, at tt alone (the
  model rows' corner): model/durac.va with coefficients measured from the blocks at tt, trimmed by
  the same procedure on its own ITEST readings.

Every trimmed figure is of the whole macro (or the model) trimmed by the procedure on its own
ITEST readings; 3.3 V unless stated.

### Trimmed output

| figure | limit | corner | model | schematic | extracted |
|---|---|---|---|---|---|
| output at 27 C, error from 10 uA | ±0.5 % | tt | -0.196 % | -0.196 % | -0.196 % |
| | | slow_cold | | +0.010 % | +0.010 % |
| | | fast_hot | | -0.160 % | -0.160 % |
| same, 20 mismatch samples | ±0.5 % | tt | | | -0.173..+0.180 % |
| deviation over -40..105 C from the 27 C value | 1.0 % | tt | 0.348 % | 0.350 % | 0.350 % |
| | | slow_cold | | 0.356 % | 0.356 % |
| | | fast_hot | | 0.360 % | 0.360 % |
| same, 20 mismatch samples | 1.0 % | tt | | | 0.294..0.535 % |
| line, 3.0..3.6 V at the corner's temperature | 0.5 % | tt | 0.057 % (from kv) | 0.057 % | 0.057 % |
| | | slow_cold | | 0.022 % | 0.022 % |
| | | fast_hot | | 0.209 % | 0.209 % |
| supply ripple at 1 MHz | 3 %/V | tt | | 1.78 %/V | 1.84 %/V |
| | | slow_cold | | 2.07 %/V | 2.16 %/V |
| | | fast_hot | | 1.00 %/V | 0.89 %/V |
| supply ripple at 20 MHz (stretch, missed) | 3 %/V | tt, slow_cold, fast_hot | | 3.96, 4.58, 3.38 %/V | 3.97, 4.59, 3.38 %/V |
| codes (slope, level) | | tt | 78, 93 | 78, 93 | 78, 93 |
| | | slow_cold | | 79, 112 | 79, 112 |
| | | fast_hot | | 78, 72 | 78, 72 |
| codes, 20 mismatch samples | | tt | | | slope 71..87, level 71..117 |

The model has no figure for the ripple (its supply term is the dc sensitivity kv alone) and is
built at tt only.

### Untrimmed beside trimmed

Untrimmed: SLOPE 64, LEVEL 128. Error at 27 C from 10 uA; deviation over -40..105 C from the
untrimmed 27 C value. Trimmed: the rows above.

| corner | untrimmed error at 27 C | untrimmed deviation | trimmed error at 27 C | trimmed deviation |
|---|---|---|---|---|
| tt (extracted) | +2.28 % | 1.96 % | -0.196 % | 0.350 % |
| slow_cold (extracted) | -6.42 % | 2.05 % | +0.010 % | 0.356 % |
| fast_hot (extracted) | +13.08 % | 1.90 % | -0.160 % | 0.360 % |
| 20 tt mismatch samples (extracted) | -2.12..+6.80 % | 1.20..2.77 % | -0.173..+0.180 % | 0.294..0.535 % |
| tt, model | +2.28 % | | -0.196 % | 0.348 % |
| 200 model samples (tt) | -4.70..+9.19 % (sigma 2.75 %) | | worst deviation from 10 uA over -40..105 C at 3.0, 3.3 and 3.6 V: 0.20..0.70 % | |

### Model against transistors (tt; model bench, sign-off run of 84c0496)

| figure | limit | value |
|---|---|---|
| model_agree: largest difference of the trimmed output over -40..105 C, model at the transistors' codes | 0.4 % | 0.0050 % |
| the same with the model at the codes of its own trim (78, 93: the transistors' codes) | | 0.0050 % |
| untrimmed output over -40..105 C | | 0.0016 % |
| ITEST readings of I_PTAT and I_CTAT over -40..105 C | | 0.0011 %, 0.0040 % |
| model_yield (stretch): share of 200 samples trimmed and inside 10 uA ±1.5 % over -40..105 C at 3.0, 3.3 and 3.6 V | 99 % | 100 % (none refused by the procedure) |

The 200 samples are drawn from the blocks' measured mismatch: twelve runs of the block
measurements, each one sample of the kit's mismatch models (seeds 1001-1012), give a mean and a
covariance of the coefficients; the samples are drawn about the typical coefficients with that
covariance. Supply sensitivity, the output array's ITEST ratio and the supply current keep their
typical values in the samples.

### Loops and start-up

| figure | limit | corner | schematic | extracted |
|---|---|---|---|---|
| phase margin PTAT / CTAT loop, -40 C | 55 deg | tt | 85.8 / 119.1 deg | 81.6 / 107.8 deg |
| | | slow_cold | 86.6 / 115.7 deg | 82.9 / 106.8 deg |
| | | fast_hot | 84.8 / 119.3 deg | 80.0 / 106.0 deg |
| same, 105 C | 55 deg | fast_hot | 85.1 / 95.3 deg | 81.4 / 91.7 deg |
| | | tt, slow_cold | not measured | not measured |
| settling after a 10 us supply ramp (trimmed codes) | 30 us | tt | 8.60 us | 9.17 us |
| | | slow_cold | 8.56 us | 9.27 us |
| | | fast_hot | 9.94 us | 10.43 us |
| level after the ramp against 10 uA | ±2.0 % | tt, slow_cold, fast_hot | -0.20, -0.28, -0.66 % | -0.20, -0.28, -0.66 % |
| supply current, IOUT excluded, trimmed, test off | 90 uA | tt | 81.9 uA | 81.9 uA |

At 105 C at tt and slow_cold no analysis that starts from its own operating point converges
(the kit's npn13G2 in ngspice's VBIC: docs/failures.md, item 38); the loop bench run at 102 C
outside signoff gave tt 82.7 / 91.8 deg and slow_cold 83.7 / 91.1 deg on the extracted core.

### Pins, trim codes and area (extracted view, sign-off run of 84c0496)

| figure | limit | value |
|---|---|---|
| switching point of SLOPE0 and LEVEL0 | 0.35..0.65 VDD | 0.557..0.615 VDD over the three corners |
| switching point of TEST_EN | 0.35..0.65 VDD | 0.471..0.498 VDD |
| slope mirror DNL from the bit weights | 0.5 LSB | at most 4.4e-5 LSB (slow_cold) |
| level mirror DNL | 0.5 LSB | at most 3.7e-5 LSB (fast_hot) |
| core area: durac_cores + 2 x durac_ota + durac_miller | | 117,971 um2 (37,001 + 2 x 30,180 + 20,610) |

The mirror bench prints each bit's weight in LSB; with the planted fault slope_bit3_seven_units
(bit 3 drawn with 7 units) the slope DNL reads 1.016 LSB at every corner and bit 3 weighs 7.06 LSB
(7 units; the LSB shrinks to 126/127 of a unit): the model's coefficient sw3 moves from 8/64 to
7/64 of I_C.

## Using the model

model/durac.va (one module `durac`, ports as durac_top) with model/README.md for its equations
and parameters; model/durac_tt.spice is its card at tt, written by the model bench in the sign-off
run of 84c0496 (a generated file). Compile with `openvaf model/durac.va -o durac.osdi`, load with
`pre_osdi` and instantiate it with the card's model name (`durac_tt`).
