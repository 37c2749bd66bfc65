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
| PTAT generator (durac_cores, durac_ota, durac_miller) | a diode-connected npn13G2 pair at 1:8 with R_PTAT, forced by a two-stage Miller OTA biased from a copy of the CTAT line; gate line PGP |
| CTAT generator (same cells) | one npn13G2 diode across R_CTAT, forced by an identical OTA biased from a copy of the PTAT line; gate line PGC |
| start-up (durac_startup) | senses each gate line and pulls it live while the generators are dead; lets go after start; its supply-fed reference VBN gives the OTAs their start bias |
| cascode bias (durac_cascode_bias) | VCP, about 1.2 V below VDD, from a PMOS diode stack sunk by a copy of I_PTAT |
| slope mirror (durac_slope_mirror) | ISUM = I_PTAT + SLOPE/64 x I_CTAT, cascoded, 7 bits |
| level mirror (durac_level_mirror) | IOUT = ISUM x (128 + LEVEL)/256, cascoded, 8 bits; its diode line PGL bypassed to VDD (9.1 pF) so that supply ripple reaching it is filtered at 1 MHz; in test mode 1x the output array is steered from IOUT to ITEST |
| test sense (durac_test_sense) | copies of I_PTAT and I_CTAT switched to ITEST; a weak pull-down on each test pin |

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
| TEST_EN, TEST_SEL1, TEST_SEL0 | in | TEST_EN = 1: TEST_SEL = 00 puts a copy of I_PTAT on ITEST, 01 a copy of I_CTAT, 1x the output array itself (steered from IOUT to ITEST, so IOUT carries none of it). Each is pulled down inside the macro (0.14-0.28 uA at 3.6 V over the corners, from the PTAT line): they may be left open, and a tester driving one high draws that current |

Untrimmed codes: SLOPE = 64 (CTAT share 1), LEVEL = 128 (gain 1). The macro holds no code: the
codes are static pins (a fuse read path is a later addition). Drive every code pin; the three
test pins may be left open.

## Operating conditions

| condition | range | note |
|---|---|---|
| supply VDD | 3.0 to 3.6 V | one supply; the trim is taken at 3.3 V |
| temperature | -40 to 105 C | |
| load on IOUT | a diode-connected sg13_hv NMOS, W 4 um, L 1 um, with 2 pF of route | the load of every bench |
| IOUT compliance | 0.4 V to VDD - 1.2 V | design range of the plan (architecture), not a measured figure |
| code pins | static rail levels, 0 V or VDD, always driven | switching point required within 0.35-0.65 VDD at every corner; the benches drive each pin from VDD or VSS through 1 kOhm |
| test pins | driven, or left open (pulled down inside) | the pins bench powers the trimmed macro up with the three open: IOUT within 1.3e-4 % of its level with them driven low |
| ITEST, tester side | held at 1.0 V through 1 kOhm by the tester's source, whose current is the reading | open (not driven by the macro) while TEST_EN = 0 |
| supply current | limit 90 uA at typical (specification row idd) and, the project's own row, at every corner and supply; trimmed codes, test mode off, IOUT excluded | table in "Supply current" |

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
files: regenerate them, never edit them. The three below were made from the sign-off run of this
landing (`.ci/run` on a clean clone), every leaf drawn and extracted.

- docs/trimmed_vs_temp.png: the trimmed output (uA) against temperature, -40..105 C at 3.3 V, at
  tt, slow_cold and fast_hot (each trimmed by its own procedure), with the 10 uA ±1.5 % band.
- docs/error_histogram.png: untrimmed error at 27 C beside trimmed worst error over -40..105 C
  (max |I(T)/10 uA - 1|): the model's samples as bars, the 20 transistor mismatch samples as a line
  and ticks.
- docs/ripple_vs_freq.png: output ripple, 100 |i_ac| / I_dc per volt of VDD ripple, against
  frequency from 1 kHz to 100 MHz at each corner's supply and temperature, with the 3 %/V limit.
- docs/layout.png: the eight drawn leaves (`make picture`, layout/layout_png.py): below, the
  generator core (durac_cores, durac_ota, durac_miller); above, durac_startup,
  durac_cascode_bias, durac_slope_mirror, durac_level_mirror and durac_test_sense, left to right.

![trimmed output against temperature](trimmed_vs_temp.png)

![untrimmed and trimmed error](error_histogram.png)

![supply ripple to output against frequency](ripple_vs_freq.png)

![the eight drawn leaves](layout.png)

## Results

Every figure below is from the sign-off run of this landing (`.ci/run` on a clean clone: `make
check`, `signoff run` on the three configurations) unless the row names another run. Every leaf
is drawn and simulated as its extracted view (layout/extracted_view.py on signoff's extraction);
the routes between leaves are estimates in durac_top. The model rows are from the model bench in
the same run, at tt alone. Every trimmed figure is of the whole macro (or the model) trimmed by
the procedure on its own ITEST readings; 3.3 V unless stated.

### Trimmed output

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| output at 27 C, error from 10 uA | ±0.5 % | -0.199 % | +0.007 % | +0.004 % |
| deviation over -40..105 C from the 27 C value | 1.0 % | 0.344 % | 0.351 % | 0.382 % |
| line, 3.0..3.6 V at the corner's temperature | 0.5 % | 0.041 % | 0.011 % | 0.156 % |
| supply ripple at 1 MHz, the corner's supply and temperature | 3 %/V | 2.06 %/V | 2.34 %/V | 1.56 %/V |
| supply ripple at 1 MHz, worst of the corner's point and 3.0 and 3.6 V at -40 and 105 C | 3 %/V | 2.48 %/V (-40 C, 3.0 V) | 2.37 %/V (-40 C, 3.6 V) | 2.66 %/V (-40 C, 3.0 V) |
| supply ripple at 20 MHz (stretch, missed), the corner's supply and temperature | 3 %/V | 3.17 %/V | 3.52 %/V | 2.63 %/V |
| supply ripple at 20 MHz (stretch, missed), worst of the same points | 3 %/V | 3.82 %/V (-40 C, 3.6 V) | 3.58 %/V (-40 C, 3.6 V) | 3.75 %/V (-40 C, 3.6 V) |
| gate lines' ripple against VDD at 1 MHz, PGP / PGC | | 0.87 / 0.71 mV/V | 1.23 / 0.73 mV/V | 1.87 / 1.75 mV/V |
| codes (slope, level) | | 78, 93 | 79, 112 | 77, 74 |
| ITEST reading against the load's current | | 5e-6 % | 3e-6 % | 3e-6 % |

The ripple rows at the supply and temperature ends keep each corner's process, resistors, capacitors
and npn13G2 (rows psr_1mhz_ends and psr_20mhz_ends): the fast process is worst cold, where its own
corner (105 C) does not take it. Each end is a whole trim bench run: trimmed at 27 C and 3.3 V,
then the ripple at the end's supply and temperature.

20 tt mismatch samples, each trimmed: output at 27 C -0.265..+0.185 % (limit ±0.5 %), deviation
over -40..105 C 0.316..0.417 % (limit 1.0 %).

### Untrimmed beside trimmed

Untrimmed: SLOPE 64, LEVEL 128. Error at 27 C from 10 uA; deviation over -40..105 C from the
untrimmed 27 C value.

| corner | untrimmed error at 27 C | untrimmed deviation | trimmed error at 27 C | trimmed deviation |
|---|---|---|---|---|
| tt | +2.28 % | 1.95 % | -0.199 % | 0.344 % |
| slow_cold | -6.43 % | 2.04 % | +0.007 % | 0.351 % |
| fast_hot | +13.08 % | 1.90 % | +0.004 % | 0.382 % |
| 20 tt mismatch samples | see docs/error_histogram.png | | -0.265..+0.185 % | 0.316..0.417 % |

### Supply current

VDD current less IOUT, trimmed codes, test mode off, at the corner's temperature (trim bench's
supply points; row idd_supply, 90 uA, at every corner and supply; the specification's idd row at
typical from the start-up bench: 80.7 uA).

| corner (temperature) | 3.0 V | 3.3 V | 3.6 V |
|---|---|---|---|
| tt (27 C) | 80.6 uA | 80.7 uA | 80.9 uA |
| slow_cold (-40 C) | 70.8 uA | 71.0 uA | 71.2 uA |
| fast_hot (105 C) | 88.1 uA | 88.3 uA | 88.5 uA |
| ss_cross (-40 C), start-up bench at 3.6 V | | | 87.3 uA |
| ff_cross (105 C), start-up bench at 3.0 V | 72.8 uA | | |

The OTAs take their bias from a copy of the other generator's line (design review R28), so the
supply current moves about 0.3 uA from 3.0 to 3.6 V (it rose about 9 uA with the supply-fed bias
of the model's landing). A test pin driven high adds its pull-down, 0.14-0.28 uA.

### Loops and start-up

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| phase margin PTAT / CTAT loop, -40 C | 55 deg | 81.3 / 87.7 deg | 82.5 / 90.1 deg | 79.7 / 84.8 deg |
| phase margin PTAT / CTAT loop, 105 C | 55 deg | 82.5 / 89.0 deg | 83.4 / 90.5 deg | 81.2 / 87.1 deg |
| settling after a 10 us supply ramp (trimmed codes) | 30 us | 18.94 us | 26.33 us | 16.40 us |
| level after the ramp against 10 uA | ±2.0 % | -0.20 % | -0.30 % | -0.38 % |
| OTA input differences in the operating point, worst of -40, 27, 105 C | 1 mV | 0.25 mV | 0.18 mV | 0.50 mV |
| start-up injection into the lines, live, worst of three temperatures | 1 nA | 0.018 nA | 0.008 nA | 0.043 nA |

At the crossings (docs/crossings.md, start-up bench outside CI): settle 19.84 us (ss_cross) and
20.52 us (ff_cross), level -0.21 % and -0.39 %. On a 1 ms supply ramp (start-up bench with
DURAC_RAMP_S=1e-3, outside CI): see "Power-up on a slow ramp".

### Power-up on a slow ramp

The start-up bench with a 1 ms supply ramp (DURAC_RAMP_S=1e-3; the run lasts the ramp and 90 us
more; trimmed codes; bench runs outside CI on f7bd2e7, before the level mirror's PGL bypass, every
leaf extracted, about 13 min each beside other simulations; not run again with the bypass, which
added 1.9-2.4 us to the 10 us ramp's settling at the three corners). "Live from" is the supply, on the ramp, from which IOUT
stays within 1 % of its end value.

| corner | live from | at | settled after the ramp's end | level at the end against 10 uA | supply current |
|---|---|---|---|---|---|
| tt | VDD 1.80 V | 544 us | already (0 us) | -0.20 % | 80.7 uA |
| slow_cold | VDD 2.04 V | 680 us | already (0 us) | -0.35 % | 70.8 uA |

The model's landing started on such a ramp from VDD 1.85 V at tt.

### Pins, DNL and area

| figure | limit | value |
|---|---|---|
| switching point of SLOPE0 and LEVEL0 | 0.35..0.65 VDD | 0.557..0.616 VDD over the three corners |
| switching point of TEST_EN | 0.35..0.65 VDD | 0.472..0.498 VDD |
| IOUT with the test pins open, against driven low | ±0.01 % | within 1.3e-4 % at the three corners |
| pull-down of each test pin at 3.6 V | | 0.201 uA (tt), 0.143 (slow_cold), 0.279 (fast_hot) |
| slope mirror DNL from the bit weights | 0.5 LSB | at most 3.5e-4 LSB (fast_hot) |
| level mirror DNL | 0.5 LSB | at most 4.0e-5 LSB (fast_hot) |
| slope mirror DNL, 20 mismatch samples | 0.5 LSB | 0.081..0.740 LSB: two samples over (open) |
| level mirror DNL, 20 mismatch samples | 1 LSB | 0.065..0.541 LSB |

| leaf | area (um2) |
|---|---|
| durac_cores | 37,001 |
| durac_ota (two) | 40,435 each |
| durac_miller | 14,846 |
| durac_startup | 28,262 |
| durac_cascode_bias | 6,822 |
| durac_slope_mirror | 91,730 |
| durac_level_mirror | 473,970 |
| durac_test_sense | 37,420 |
| all eight leaves | 770,927 |

### Model against transistors (tt; model bench)

| figure | limit | value |
|---|---|---|
| model_agree: largest difference of the trimmed output over -40..105 C, model at the transistors' codes | 0.4 % | 0.0048 % |
| the same with the model at the codes of its own trim (78, 93: the transistors' codes) | | 0.0048 % |
| untrimmed output over -40..105 C | | 0.0014 % |
| model_yield (stretch): share of 200 samples trimmed and inside 10 uA ±1.5 % over -40..105 C at 3.0, 3.3 and 3.6 V | 99 % | 100 % (none refused by the procedure); worst 0.73 % |

The yield's basis (design review R31): the 200 samples are drawn about the typical coefficients
with the covariance of the blocks' measured mismatch, from 12 runs of the block measurements in
the sign-off run (yield_patterns = 12; seeds 1001-1012), so they span at most 11 directions of
about 45 coefficients. Supply sensitivity, the output array's ITEST ratio and the supply current
keep their typical values in the samples.

`make yield` (outside CI) runs the same bench with 60 block-mismatch patterns (seeds 1001-1060,
DURAC_YIELD_PATTERNS=60): on this landing's circuits (every leaf extracted, tt) it gave a yield of
100 % of the 200 samples (none refused by the procedure), worst deviation from 10 uA over
-40..105 C at 3.0, 3.3 and 3.6 V 0.652 %, model_agree 0.0048 % (14.7 min on 8 cores, with two
other simulations beside it).

## Using the model

model/durac.va (one module `durac`, ports as durac_top) with model/README.md for its equations
and parameters; model/durac_tt.spice is its card at tt, written by the model bench in the sign-off
run of this landing (a generated file). Compile with `openvaf model/durac.va -o durac.osdi`, load with
`pre_osdi` and instantiate it with the card's model name (`durac_tt`).
