# Durac at the crossings

The crossings put the process and the supply at opposite ends, with the resistors and capacitors
at the extreme opposite to the transistors: **ss_cross** (ss, 3.6 V, -40 C, res and cap bcs, hbt
wcs) and **ff_cross** (ff, 3.0 V, 105 C, res and cap wcs, hbt bcs). These runs are outside CI: the
project's benches run through a header of the crossing's models, schematic view of every cell, on
the commit that added this file. The trim bench trims at 3.3 V as at every corner; line, ripple,
loops and start-up use the crossing's supply and temperature.

| bench | figure | ss_cross | ff_cross | limit |
|---|---|---|---|---|
| trim | untrimmed output at 27 C | +14.54 % | -7.61 % | — |
| trim | slope, level codes | 81, 65 | 76, 121 | within 1..126, 0..255 |
| trim | iout_err_pct (27 C) | +0.095 % | -0.148 % | ±0.5 % |
| trim | tc_dev_pct (-40..105 C) | 0.315 % | 0.360 % | 1.0 % |
| trim | line_pct (3.0..3.6 V) | 0.022 % | 0.213 % | 0.5 % |
| trim | psr_1mhz_pct_per_v | 1.67 | 1.27 | 3 |
| start-up | settle_us after the ramp | 5.00 | 16.13 | 30 |
| start-up | iout_end_err_pct | -0.22 % | -0.39 % | ±2 % |
| start-up | idd_ua (trimmed, less IOUT) | 98.6 | — | 90 at tt only |
| loop | pm_ptat_deg, pm_ctat_deg | 85.3, 114.8 (-40 C) | 86.3, 95.4 (105 C) | 55 |

Every figure holds its limit at both crossings; no block stopped working there, so no row of the
project's own was added for them. Earlier block runs at the crossings, outside the project's
benches: the generator's power-up with stand-in loads settled 4.9 us (ss_cross) and 16.2 us
(ff_cross) after the ramp, and the code pins' inverters switch at 0.477 VDD (ss_cross) and 0.496 VDD
(ff_cross) in inverter-only decks of the first driver design; the skewed drivers that replaced it
switch within 0.385-0.615 VDD at both crossings (cell decks). The start-up bench at ss_cross took
481 s, four times its time at tt, while five other benches shared the machine.
