# Durac at the crossings

The crossings put the process and the supply at opposite ends, with the resistors and capacitors
at the extreme opposite to the transistors: **ss_cross** (ss, 3.6 V, -40 C, res and cap bcs, hbt
wcs) and **ff_cross** (ff, 3.0 V, 105 C, res and cap wcs, hbt bcs). These runs are outside CI: the
project's benches run through a header of the crossing's models, with the drawn core extracted
(durac_cores, durac_ota, durac_miller from `make extracted`) and the other five leaves as
schematics, on the commit that added the start-up's sense-node caps (docs/failures.md, item 42).
The trim bench trims at 3.3 V as at every corner; line, ripple, loops, pins and start-up use the
crossing's supply and temperature.

| bench | figure | ss_cross | ff_cross | limit |
|---|---|---|---|---|
| trim | untrimmed output at 27 C | +14.54 % | -7.61 % | — |
| trim | slope, level codes | 81, 65 | 76, 121 | within 1..126, 0..255 |
| trim | iout_err_pct (27 C) | +0.095 % | -0.148 % | ±0.5 % |
| trim | tc_dev_pct (-40..105 C) | 0.315 % | 0.360 % | 1.0 % |
| trim | line_pct (3.0..3.6 V) | 0.022 % | 0.213 % | 0.5 % |
| trim | psr_1mhz_pct_per_v | 1.73 | 1.42 | 3 |
| start-up | settle_us after the ramp | 5.64 | 16.31 | 30 |
| start-up | iout_end_err_pct | -0.22 % | -0.39 % | ±2 % |
| start-up | idd_ua (trimmed, less IOUT) | 98.6 | 67.8 | 90 at tt only |
| loop | pm_ptat_deg, pm_ctat_deg | 80.8, 103.8 (-40 C) | 83.2, 92.5 (105 C) | 55 |
| pins | SLOPE0 and LEVEL0, TEST_EN switching point, share of VDD | 0.580, 0.477 | 0.601, 0.496 | 0.35..0.65 |

Every figure holds its limit at both crossings. The start-up bench stopped at ss_cross on the
extracted core before the sense-node caps ('timestep too small' at the PTAT sense node,
docs/failures.md item 42); that mend is in the cell, so no row of the project's own was added.
The schematic runs of the last landing (the same benches, every cell a schematic) gave the same
codes, psr_1mhz 1.67 and 1.27 %/V and phase margins 85.3/114.8 and 86.3/95.4 degrees.
