# Durac: design failures met, with cause and fix

Each entry: what failed, where it was seen (block bench or whole-macro bench, corner), the cause,
and the fix or the state it is left in. Figures name the run that made them. Items 1-13 were met on
the first circuit; items 14 onwards on the second (the repairs of design review R13-R26), whose
leaves replaced the first circuit's: where a later item supersedes an earlier one it says so.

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
   transient operating point. ngspice writes "Transient op started" on stderr: a check that reads
   stdout alone counts the fallback as converged (the benches read both).
5a. **Starved DC state with the real OTA** (durac_gen, tt, 27 C, op converges to it): lines at VSG
   0.58 V, VR 0.02 V against VD 0.62 V, start-up active but its 2 uA pull (W8 L1 limiter) loses
   to the starved OTA's second stage (M6 W40 L0.5 sources microamps whatever its bias). Fix: the
   limiter 16 x W8 L1 (about 30 uA); a 300 us transient operating point then reaches the live state
   (VA = VB = VR = VD = 0.703 V, PGP 2.543 V, PGC 2.508 V, generator 35 uA).
5b. **Newton's basin is narrow.** With the OTAs in both loops, a plain `op` fails from any start
   outside the OTAs' linear range at most corners and temperatures (the OTA rails internally and
   Newton does not come back; iterates go NaN at the npn13G2 internal nodes). It fails with the
   start-up removed, with a fixed OTA bias, with ideal resistors, with 80 dB of OTA gain, and with
   the options itl1, itl2, gmin, pivrel, reltol 1e-3. A `dc temp` sweep segfaults ngspice with these
   models. What converges: Newton from nodesets on every node at a nearby solution, with
   `rshunt=1e10` so that a node between two off devices (a switched unit's cascode source: the OSDI
   MOS models add no gmin) does not leave the matrix singular ('Pivot not found'). Fix in the
   benches (benches/dcwalk.py): power up in a transient (from the VDD = 0 operating point), load
   the circuit with parameterised nodesets on every node, then move in steps (codes at 27 C,
   temperature at most 10 C a step, supply 0.15 V a step), each step's nodesets the last solution.
   The design cause (an OTA with no internal node that can go to an off extreme, a VCP that does
   not depend on PGP) is open.
5e'. **Bit switches flip at 0.87 VDD, steeply.** Cause of 5e: each bit's cascode-gate inverter has
   its NMOS source on the cascode line (VCL about 2.14 V, body on VSS), so body effect puts the
   switching point at a pin voltage of about 2.87 V (0.87 VDD), where both devices are weak and the
   gate node swings from VCL to VDD within 10 mV of input (gain 45-60 V/V): bit 7 (128 units)
   turns off and IOUT halves across that step (level-mirror deck at the failing step, and the
   inverter alone in a dc sweep: switching point 2.884 V). Newton follows it only in steps of
   about 1.6 mV. It is also a product fault: a code pin reads 1 only above about 0.87 VDD, not at
   CMOS levels. The same driver is in the slope mirror and the test sense (source on VCP). Tried:
   a VDD/VSS inverter with a PMOS pass from VCL (the pass and pull-up fed VDD into VCL and the level
   mirror fell into its zero-current state), and two VDD/VSS inverters ahead of the driver (the
   driver's own flip still breaks Newton). Open: a cascode-gate driver with no steep weak-device
   flip and no static path from VDD into the cascode line (a break-before-make driver from
   VDD/VSS logic, or the on level from a low-impedance copy of the line). The benches now step a
   code change down to 1/4096 of the swing with Newton alone (a failed step costs little).
5e. **Newton fails at a code change** (trim bench, tt, 27 C, whole macro from the continuation of
   5b): moving LEVEL 128 to 120, the rising pins' voltage stepped from 0 V, Newton stops near
   0.41-0.45 V on the rising pins even at 13 mV steps (bit 7's falling pin crosses its driver's
   flip there, item 5e'); a
   test-mode change fails alike, and so does a transient from the last solution with every node
   held by .ic for its initial point ('timestep too small' at 0.1 ns). Temperature steps converge
   (the untrimmed output was walked from 27 C to -40 C and up to 101 C; the step to 105 C failed
   at 0.3 C steps as well). Cause: item 5e'; with steps down to 1/4096 every code change of the
   trim converges (development run at tt, 27 C: 70-340 s a change), too slow for the sign-off run.
5g. **Power-up transient stops at 7-8 us** in 5 of 23 trim-bench runs of the whole sign-off run
   (fast_hot and mismatch samples 3, 4, 6, 13): 'timestep too small' at Q1 (npn13G2) while VDD
   ramps through about 2.3-2.6 V. Open.
5h. **Loop deck reads a dead state**: where Newton fails, ngspice's transient fallback gave the
   loop deck a dead operating point at 105 C (tt: IOUT 0.79 uA, VR-VD -337 mV) and the margins
   were computed about it. Fix: the deck writes its operating point and benches/loop_post.py
   refuses one whose OTA inputs differ by over 1 mV or whose IOUT is off 10 uA by over 30 %.
5i. **A steep change near 102 C**: the untrimmed output's walk over temperature (trim bench, tt,
   whole sign-off run) converges from 27 C down to -40 C and up to 102.19 C, then no step down to
   0.35 C converges towards 105 C. Something switches there; the start-up's sense inverter (its
   copy against a reference sink) is the first suspect. Open.
5f. **Start-up too slow**: with the untrimmed codes the output settles 58.3 us after the end of the
   10 us ramp at tt (start-up bench, untrimmed run), against 30 us. Open: the start-up and the
   OTA's slewing (5d) are the suspects.
5c. **npn13G2 self-heating** stopped the power-up transient of the whole macro at 7.5 us
   ('timestep too small' at Q3). Fix: selft=0 on the core npn instances (a core npn dissipates
   about 3 uW: 0.03 K through its 11 kK/W).
5d. **Fold sinks below the tail**: the OTA's fold sinks carry 3 units against a 4-unit tail, so
   beyond about 40 mV of input difference the fold node jumps to the tail and the cascode cuts off
   (dc sweep at -40 C). Open: fold current above the tail current (it did not cure 5b alone).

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
   Fix: a series switch (W4 L1) from the copies' common drain to ITEST, off with the test mode:
   76 pA (mirror bench with stand-in lines, ff, 105 C).
11. **Level-mirror gain moved with temperature** at ff, 105 C (+0.19 % at ISUM 8 uA, +0.26 % at
   10 uA against 27 C): the resistor shift of the NMOS input's cascode gate grows with ISUM and
   cannot track VGS over corners, so the input pair left saturation. Fix: wide-swing input, the
   pair's gates on ISUM, the cascodes' gates on a bias from a strong-inversion diode fed by 16
   level units, with a start device (without it that bias loop has a zero-current state): the
   gain moves at most 0.009 % over -40..105 C (ff), ISUM 8..14 uA (mirror bench, stand-in lines).
   A fully stacked NMOS diode was rejected: ISUM at 1.8-2.0 V at ss, -40 C, 3.0 V, above the slope
   mirror's common-gate limit.
12. **Off LEVEL bits leaked 12.4 nA** (all 255 units off, ff, 105 C) through W2 L0.5 cascodes.
   Fix: every level cascode W1 L2, the line's shift resistor 72 um: 0.82 nA. Cost: the output
   cascodes lose saturation (-18 mV) at ISUM 16 uA (slope code 127) at ff, 105 C. Open.
13. **IOUT 1 MHz ripple 2.08 %/V** on the mirror bench (stand-in lines, tt), above the 2 %/V share
   of the mirrors. Open, not traced.

## Second circuit: the repairs (R13-R26)

Runs named "scratch" are development decks outside the repository (plain ngspice, the corner's
models, stand-in lines where named); "trim bench", "start-up bench", "loop bench", "op bench" and
"pins bench" are the project's benches run through the corner's header, outside signoff, at this
landing.

### Generator (durac_cores, durac_ota, durac_miller, durac_startup, durac_cascode_bias)

14. **Power-up stopped at 7.4 us; the start-up rested on a nanoamp reference** (R15, items 5g, 5f
   superseded). Cause: both OTAs were biased from the other loop's gate line, so neither had bias
   while both lines rode up with VDD on their bypasses. Fix: the OTAs run from VBN, a supply-fed
   reference in durac_startup (twelve W0.3 L10 PMOS with their gates on VSS into an NMOS diode)
   that exists before the lines do; no OTA hangs on a gate line (R7 kept).
15. **VBN stalled at 0.2 V at the end of the ramp** (scratch power-up, tt): a 250 nA reference
   charging about 5 pF of stacked gates; the start-up was idle until 16 us. Fix: a kick follower
   (a 0.22 pF MIM carrying its gate up with VDD) charges VBN during the ramp, and the VBN filter is
   bypassed while the start-up is tripped.
16. **DC dead state with biased OTAs** (scratch op with rshunt, tt): with VA = VB near 0 V the input
   pair sits in triode at 0 V and the OTA's output stage sourced 19 uA against a 2.7 uA pull. Fix:
   while tripped the start-up injects about 2 uA into VA and VD, so each OTA itself lowers its own
   line; the start-up senses each line's VSG with a 16-finger copy against one reference unit,
   with hysteresis (two more units while tripped).
17. **Cross-biased second stage coupled the two lines' ripple** (scratch ac, tt: 4.6 mV/V on the
   sink's gate node). Fix: the sink on VBN through an RC filter.
18. **Nulling resistor body on VSS** injected supply ripple into the OTA output (PGC 2.75 mV/V at
   1 MHz, scratch). Fix: rppd body on VDD (0.67 mV/V); durac_miller gains a port for it.
19. **Slow load mirror** (two W1 L10 in series: pole near 580 kHz, PGP ripple 1.43 mV/V, scratch).
   Fix: single W1 L10 loads (0.44 mV/V).
20. **Fold cascode bias too slow** (1 pF fed by 60 nA held the fold cascodes off about 20 us,
   scratch power-up). Fix: 4 units and 0.49 pF.
21. **CTAT gain margin 2.7 dB at -40 C** with a 44 kOhm nulling resistor (scratch loop deck): above
   the zero the loop gain flattens at beta gm1 Rz. Fix: Rz 22 kOhm and Cc_C 13.5 pF (gain margin
   8.4 dB or more wherever evaluated; R18).
22. **Named nodes alone do not give a Newton operating point** (R16; three attempts on the
   generator with stand-in loads, scratch: a plain op, .nodeset on the nine named nodes at
   10-digit values, and those with rshunt=1e10, itl1 1000-3000 and gmin or source-stepping
   options; on the whole macro, op bench: every corner falls back to a transient op). The PTAT
   loop is the part that does not converge (with VBN fixed the CTAT loop alone converges); even a
   single PSP diode needs gmin stepping from zero, so the named nodesets are released before the
   gmin path ends. Open (row op_newton). The benches carry every node from the run's power-up,
   from which every step converges by Newton in about a second. The op bench now runs its two
   rows' steps as direct Newton alone: the one pass of the last landing (slow_cold, 105 C) came
   by source stepping, so op_newton is 0 at all nine conditions; and a failed step ends in
   seconds instead of 100-600 s of stepping and transient op.
23. **Power-up 'timestep too small' at Q1 at 10.9 us with a 20 ns largest step** (trim bench, tt,
   whole macro): the waveforms were smooth (the CTAT loop still rising). With a 10 ns largest step
   it runs through, and so do the same deck with abstol 1e-13, trap, chgtol 1e-16 or reltol 5e-4
   added. The benches use 10 ns (benches/macro.py, T_MAXSTEP).

### Mirrors and test sense (durac_slope_mirror, durac_level_mirror, durac_test_sense)

24. **Impact ionisation in the level mirror's copy cascode** (scratch, ss, 3.6 V, -40 C): IOUT/ISUM
   +0.098 %, the copy cascode at VDS 2.45 V. Fix: a second cascode on VB2 (VSS-referred stack), no
   NMOS above about 1.8 V: +0.004 %.
25. **IOUT undefined in test mode 1x at cold** (scratch op, slow_cold): with the steering device
   off, the load diode alone left IOUT floating. Fix: MIOFF pulls IOUT to VSS while the array is on
   ITEST.
26. **Steering common gate too weak** (scratch, slow_cold, slope 127): VBL fell to 0.40 V. Fix: the
   steering pair W4 L0.5 and its bias replica scaled with it; VBL 0.54 V or more, a CMOS pass for
   the low VBL.
27. **IOUT ripple 2.05 %/V at 1 MHz from the mirrors** (scratch ac with stand-in lines, tt): wire
   loads about 1.4 %/V, device parasitics 0.6 %/V. Fix: narrower common-gate and steering devices,
   0.49 pF bypasses on VBC and VBL, 4 pF from ISUM to VSS (a pole near 1 MHz with the input
   gates): 1.59 %/V.
28. **Input pair out of saturation** (scratch, tt): VDS of the level mirror's input device 0.37 V
   with its cascode bias from W0.5 L10. Fix: W0.4 L10 at about ISUM/4.4: VDS 0.32-0.83 V over
   corners and ISUM 3-17 uA.

### Benches on the whole macro

29. **A code change from a test-mode solution fails** (trim bench, tt): I_PTAT reading -> I_CTAT
   reading failed Newton although the changed pins, cascode gates and unit nodes carried their new
   levels; the same change from the test-off solution converges (1.1 s). Cause not traced. Fix in
   the bench: every reading mode and the level step start from the test-off solution at 27 C.
30. **A `dc vdd` sweep's first point failed at slow_cold, -40 C** (trim bench): 'Transient op
   started', while an `op` from the same nodesets converges by Newton (checked three ways). Fix:
   the supply points are separate operating points in the step's .control loop.
31. **Code pins: the pass and the pull-up of a cascode gate conduct together mid-swing** (pins
   bench, slow_cold, SLOPE0 swept): from SLOPE0 = 1.39 V VCP rises from 1.183 V to 1.235 V while CG0
   is still at 2.99 V; the core cascodes starve and Newton fails at 1.398 V (at fast_hot VCP rose
   2.40 -> 3.05 V). A pin held at a middle level made a static path from VDD into the line. Cause:
   the pass's gate came from the pin's first inverter and the pull-up's from the second. Fix:
   two first-stage inverters with skewed switching points (the pass side 0.56-0.62 VDD, the pull-up
   side 0.38-0.40 VDD, cell decks at five corners), the same skew after the test decode, and the
   level mirror's cross-coupled steering latch replaced by static skewed inverters: the peak
   current from VDD into a line over a pin sweep fell from 5.4-11.2 uA to the 1 nA floor of the
   cell decks (outside signoff, stand-in lines).
32. **Cascode gate floats in the dead band of the skewed drivers** (cell decks): with both switches
   off the gate fell to 0.15 V under rshunt, and Newton failed at the jump. A PMOS holder clamped
   from above only. Fix: an NMOS floor (W1 L2, drain on VDD, gate on the line, source on the cascode
   gate) holds it a threshold below its line; off whenever the pass is on. Open: on the whole macro
   (pins bench, tt) Newton still fails where the pass turns on (SLOPE0 at 1.31 V in 10 mV steps;
   the gate node has almost no conductance there), and at slow_cold the sweep's first point fails
   where the operating point before it converges (as item 30). Fix in the bench: the pins bench
   reads each switching point on a slow transient ramp of the pin (20 us up, 20 us down) instead
   of a `dc` sweep; the gate's capacitance carries it through the dead band. With a 50 ns largest
   step that transient stopped ('timestep too small' at Q1, tt, falling ramp at 1.30 V, where the
   pull-up turns on); with the power-up's 10 ns it runs at three corners (runs outside signoff:
   SLOPE0 and LEVEL0 0.557-0.615 VDD, TEST_EN 0.471-0.498 VDD, the two ramps within 0.0002 VDD).

38. **No Newton operating point at 105 C at tt and slow_cold** (op and loop benches, sign-off run
   of the model's landing): `dc temp` carried the live state from 27 C to 105 C (IOUT 10.39 uA at
   tt, OTA inputs within 0.3 mV), but an `op` at 105 C from that solution diverged to NaN at its
   first iteration, and so did one from a power-up at 105 C; .nodeset on every node, direct Newton,
   gmin and source stepping, gshunt, rshunt, gmin, itl1 and pivtol did not help, and the item was
   parked as a limit of the kit. It is not one. Bisected to one diode-connected npn13G2 (nx=1,
   selft=0, 0.5-20 uA), which fails direct Newton at 104-125 C (hbt_typ) and at 100 and 107-125 C
   (hbt_wcs). Cause: ngspice's VBIC starts each junction at a critical voltage computed from the
   card's nominal saturation current, not the temperature-scaled one, which when hot is a forward
   bias of amperes; the circuit is not at fault. Fix (design review R27): every deck marks each
   npn13G2 of durac_cores off in .control before its first operating point
   (`alter @q.xtop.xgen.xcores.<unit>.qnpn13g2[off]=1`, benches/fixture.py, npn_off; the unit names
   are read from the netlist the deck includes, schematic or extracted), which starts the junction
   at Vbe = 0: a starting point like a .nodeset, nothing of the kit edited or copied. With it
   (bench runs on this landing's first commit, drawn core extracted, other leaves schematic):
   loop bench tt 105 C live (IOUT 10.394 uA, OTA inputs -0.23 mV), pm_ptat 82.7, pm_ctat 91.6
   degrees, 45 s; slow_cold 105 C pm_ptat 83.8, pm_ctat 91.0; op bench op_full = 1 at tt and
   slow_cold 105 C, startup_inj_na 0.018 and 0.008 nA. The op bench's named-nodes-alone step
   (op_newton) still fails at both (item 22).

### Drawn core and its extracted view

33. **signoff's extraction drops the npn13G2's selft=0** (tool): it writes each device with nx only,
   so the VBIC self-heating node returns and the power-up stops at 5.4 us at -40 C (temperature NaN,
   'timestep too small' at Q3; loop bench on durac_core.toml, tt). With selft=0 put back the same
   deck reaches the live state (IOUT 10.22 uA). Fix: the project's extracted view
   (layout/extracted_view.py, make extracted) puts back the schematic's selft=0; durac_core.toml
   names it with `extracted`.
34. **Shorted dummy npn13G2 left the matrix singular** (extracted view, op from the power-up state:
   'singular matrix' at a dummy's internal collector node, then NaN). Fix: dummies with every
   terminal on one net are left out of the view, as LVS drops shorted dummies.
35. **Extracted view per finger: power-up 109 s and a `dc temp` sweep of minutes** (trim bench, tt):
   signoff extracts each of the core's 512 MOS fingers as a device. Fix: the view merges parallel
   fingers (the same nets, model, w, l) into one device of ng fingers with their areas summed, as
   the schematic draws a unit group: power-up 27 s, the trim bench's figures equal to the
   schematic's within 1e-5 of IOUT at tt.
36. **Extracted core: 1 MHz supply ripple 8.72 %/V** (trim bench on the extracted view, tt;
   schematic 1.71): the gate lines follow VDD only within 17.2 mV/V (PGP) and 13.4 mV/V (PGC)
   against 0.20 and 0.34. Swapping one drawn cell in at a time (ripple deck, tt): drawn cores
   1.6/1.1 mV/V, drawn OTA 15.5 mV/V on PGP, drawn Miller caps 11.4 mV/V on PGC. Cause: the drawn
   OTA's first-stage and output routes and the Miller caps' bottom plates and nulling resistors
   have their parasitic capacitance to the substrate (VSS), which the loops do not cancel at
   1 MHz. Fix (layout/durac_core.tcl): in each cell the VDD-referred buses (the OTA's VDD, VBP, DA,
   CMP, OUT; the cores' VCP, N1-N4, PGC, PGP) at the far edge over a VDD-tied n-well, the
   VSS-referred ones nearer the rows; row tracks in a set order with VDD or VSS guard tracks as
   long as the line they guard; the Miller cell over one VDD well, each Miller cap in a VDD ring on
   metal5 and TopMetal1, Cc_C under one TopMetal1 plate; the bypass MIMs over a VDD well with a
   VDD metal4 strip under their leads. Substrate capacitance of CMPC 19.5 -> 0.49 fF, CMPP 5.5 ->
   0.34, the nulling nodes 97.6 -> 0.51 and 12 -> 0.85. Ripple deck on the extracted view: PGP/PGC
   within 0.57/0.48 mV/V (tt), 0.57/0.63 (slow_cold), 1.83/1.79 (fast_hot); trim bench, tt:
   psr_1mhz 1.82 %/V. durac.toml now judges every row on the extracted core. Areas grew:
   cores 33,472 -> 37,001 um2, OTA 25,349 -> 30,180, Miller 18,221 -> 20,610. The Miller cell has
   no substrate tap (no VSS port); its substrate is covered by the VDD well.
37. **Drawing faults met while writing the Magic script** (trial cells; DRC or LVS of signoff): the
   kit's generators do not place a cell at the box (devices overlapped: place each by its
   bounding box); NWell 0.6 um round an ntap (1.0 um); via pads under the metal2/metal3 minimum area
   (0.4 um pads); metal3 space on via stacks (0.6 x 0.3 um pads); rppd written without EXTBlock (the
   script adds 111/0 over each resistor's pSD); a resistor chain's two ends on one metal3 level
   (shorted ports: a level each); two generated instances of one name (a piece lost: renamed); a
   cap_cmim over 30 um is refused by Magic's generator (Cc_C as 4 x 4 equal MIMs).
39. **A well under a line is not a shield in the extraction** (ripple deck, extracted Miller):
   with VDD wells only, the Miller kept 14 fF of CMPC and 3 fF of CMPP to the substrate (gc
   3.5 mV/V at tt): Magic gives the part of each edge's fringe beyond its 8 um halo to the
   substrate, whatever well lies under it. Fix: VDD metal beside each edge on its own layer (rings,
   guard tracks, one TopMetal1 plate over Cc_C).
40. **Shield routes that coupled the wrong nodes** (ripple deck, tt and fast_hot, one change at a
   time; sensitivities measured with 10 fF added from one node to VSS or VDD: CMP to VSS
   0.78 mV/V a fF on PGP, FA to VDD 0.76, TAIL to VDD 0.25, VBP to VSS 0.22): VR beside N1 in the
   cascode rows, 52 fF, gc 3.5 mV/V (fix: a VSS guard between drain and source tracks); VDD beside
   TAIL, 9.3 fF, gp about 2 mV/V (fix: TAIL lowest, with VSS guards); VDD beside VCN, 14 fF, gp/gc
   4.5/3.7 mV/V at fast_hot (fix: VSS guards on both sides); VSS-referred lines (FA, FB, VBN)
   crossing the VDD well of the buses (fix: those buses nearer the rows); full-length VDD guards
   coupling 5.4 fF into mnp_1 (fix: guards as long as the line they guard); the PGC bypass cap's
   VDD metal4 strip crossing the PGP bus, an LVS short of VDD and PGP (fix: strips start right of
   all buses).
41. **The slow_cold start-up transient: 437-575 s, then 'timestep too small'** (start-up bench,
   trimmed codes 79/112, slow_cold; schematic in the last landing's sign-off run, extracted core in
   this one: stopped at 6.56 us of the ramp at the start-up's CTAT sense node SC). Same accepted
   time points as the untrimmed power-up (10,142 against 10,087) and the same iterations (22,879
   against 22,204), but 542 s against 45 s: ngspice's default sparse solver had chosen, at the
   deck's first, all-zero matrix, an ordering that filled it to 38,459 non-zeros (3,147 for the
   untrimmed codes), and factoring took 440 s. Fix: every power-up deck (no .nodeset) runs with
   KLU: 43 s, the end state within 1e-7 V of the sparse solver's, and the extracted slow_cold
   power-up runs through (start-up bench through signoff, slow_cold: settle 9.18 us). KLU is not
   used in the steps that carry .nodeset: it cannot place a nodeset on a node whose diagonal the
   matrix lacks (the start-up's VBN filter nodes f1-f15, between two rppd), and the op then
   aborts.
42. **The start-up's trip loop stopped the ss_cross power-up** (start-up bench on the extracted
   core, ss_cross: ss, 3.6 V, -40 C, trimmed codes 81/65; KLU): 'timestep too small' at 5.59 us of
   the ramp at the PTAT sense node SP. The sense node and its inverter close a regenerative loop
   through the hysteresis switch, and SP carried only device capacitance, so the flip had nothing
   to integrate through. Fix (durac_startup): a 5 x 5 um cap_cmim (~37 fF) from each sense node (SP,
   SC) to VSS: the flip takes about a microsecond at the trip currents, and S is held low (dead)
   while VDD ramps. Start-up bench, extracted core: runs through at ss_cross (settle 5.64 us) and
   at the other four corners (settle 8.5-16.3 us, unchanged within 0.1 us at tt).

### Drawn macro: the hot end, the mirrors and the leaves around the core

43. **The npn13G2 marked off in every deck refused the trim and pins benches** (bench runs on the
   first commit of R27's fix, schematic leaves): the trim bench stopped at every corner: at
   slow_cold its first supply step (3.25 V, -40 C) failed Newton, gmin and source stepping, and at
   tt and fast_hot the codes read again in a second process differed by 2.1e-6 and 1.4e-6 (limit
   1e-6); the pins bench's cold supply step and `dc temp` first point failed the same way. Cause:
   `off` starts each junction at Vbe = 0 even where the deck's .nodeset carries the live value, so
   Newton starts far from the solution in a cold deck, where the VBIC's own start is sound (the
   same slow_cold deck without the marks converged in 1.6 s), and a 27 C op from the same state
   stopped about 2e-6 from the unmarked one (within reltol, outside the reread check). Fix
   (benches/fixture.py): the marks go only into decks that solve at 60 C or more (NPN_OFF_FROM_C;
   the deck's `option temp` lines, else the header's), where ngspice's VBIC start fails; tests in
   tests/test_pins.py check both sides of the threshold.
44. **The 20 MHz stretch was held by a wire estimate** (trim bench, share table at 20 MHz,
   schematic leaves, tt): psr_20mhz 3.97 %/V, of which the 8 fF IOUT wire estimate to VDD
   (CW_IOUT in the level mirror) gave 3.24 %/V alone, the PGL estimate -0.67 (opposite phase) and
   the rest 1.47 (the level mirror's lines VBL 0.55 and VCL 0.40, the signal path 0.76); the gate
   lines, 10-11 mV/V off VDD at 20 MHz, gave about 0.01. Removing CW_IOUT alone gave 0.96 %/V. The
   drawn IOUT, shielded to VSS, with its route estimate to VDD (1.6 fF), gives 0.66 %/V of share.
   Attempt 1 at the stretch (bigger bypass of the level mirror's lines, VCL 96 fF -> 0.38 pF and
   VBL 0.49 -> 1.0 pF): psr_20mhz 3.66, 4.26, 3.04 %/V at tt, slow_cold, fast_hot (schematic
   leaves), psr_1mhz 1.80, 2.12, 0.90, tempco, line and output at 27 C unchanged.
45. **With the test pins' pull-downs, the first point of a `dc temp` sweep failed Newton** (trim
   bench at slow_cold, pins bench at slow_cold and fast_hot; right after an operating point at the
   same temperature had converged). An NMOS held off on TEST_EN was enough to set it off, and itl2
   200 did not help: the power-up left values about 1e-10 V on the pin nodes, which the next deck
   took as .nodeset. Fix (benches/fixture.py, quiet_nodesets): a nodeset value under 1 uV in
   magnitude is written as 0 (numbers only: the op bench's named nodes are expressions of the
   supply, which a first cut of the floor tried to read as numbers and refused).
46. **A cold operating point right after a cold power-up fails Newton** (pins bench, -40 C, with
   or without the pull-downs). Fix in the bench: the open-pin and driven power-ups are read at
   their 100 us ends, not by a following operating point.
47. **OTA bias from the other loop's line (R28): the start mirror multiplied leakage** (op bench,
   tt): with the VBN start branch mirrored 1:8 into the OTA's bias diode, the leakage past its
   open switch (and the deck's rshunt current) reached the diode eight-fold, 6.7 nA in the live
   state. Fix: a 1:1 start mirror, then (item 48) the switch moved.
48. **OTA start branch: a floating node, no Newton below -22 C** (trim bench, tt, extracted core):
   with the start switch inside the start mirror's diode branch, the diode node floated on leakage
   in the live state, and the `dc temp` sweep failed at -23 C. Fix (durac_ota): the switch between
   the start copy and the bias diode NB; the start mirror's diode always carries one VBN unit.
49. **The line budget of 0.4 mV/V cannot set the OTA's second-stage current** (trim bench ripple
   step, scratch decks): a line's ripple is an input term (about 2 mV/V) that does not depend on
   the second stage plus a 1/gm6 term of opposite phase; neither the old OTA (0.61/0.50 mV/V at
   tt) nor the new one meets 0.4 mV/V. The second stage was sized on psr_1mhz at slow_cold instead
   (schematic leaves, extracted core): 2.97 %/V with 40 fingers, 2.66 with 56, 2.55 with 64; 56
   kept (idd 77.0 uA at tt against 69.6 with 40).
50. **Slower settling at slow_cold after the OTA bias repair** (start-up bench, 26.0 us against
   9.3 us before; limit 30 us): the CTAT OTA is biased from I_P, lowest at -40 C, and slews its
   13.5 pF Miller cap on about 150 nA of tail.
51. **The drawn mirrors' 1 MHz ripple was 6.41 %/V** (trim bench, both mirrors extracted, tt;
   5.84 slow_cold, 4.65 fast_hot; limit 3). The bits' unit-to-cascode tracks ran side by side
   (0.6-1.25 pF between bits; a bit that is on follows the cascode line, one that is off sits at
   VDD), so VCL's ripple against VDD (20 mV/V) drove that coupling into the output; NB had 77 fF
   to VSS from a VSS guard beside it, and the lines sat beside pass-gate tracks. Three recorded
   attempts: (1) guard tracks on each array's cascode gate line between the unit-to-cascode
   tracks, lines away from VSS guards and logic tracks: 3.29 %/V at tt, 2.34 fast_hot (slow_cold
   stopped: item 52); (2) metal1 flags under the unit gates' ends (item 53) and a start-up clamp
   on VCL: 2.54, 2.85, 1.72; (3) a VDD guard between the PGL and VBL tracks, CBL 1.0 -> 2.0 pF:
   2.33, 2.60, 1.62 %/V (psr_20mhz 3.13, 3.44, 2.59), the old OTA and the other leaves schematic.
   With the repaired OTA and every leaf drawn the slow_cold figure was 3.20 %/V; see item 54.
52. **The level mirror's cascode line slewed too slowly in the power-up** (trim bench, slow_cold,
   attempt 1 of item 51): the guard tracks put about 20 pF on VCL, and its ISUM/16 sink slews it
   at about 0.02 V/us; by 40 us PGL had collapsed and IOUT reached 20 uA. Fix (durac_level_mirror):
   MCLP, a W1 L2 PMOS diode from VCL into PGL, off by a threshold and more in the live state, no
   static current; IOUT settled at 27 us in the same deck.
53. **Magic gives each hv PMOS gate end's fringe to the substrate even over a VDD well**: about
   0.08 fF a W1 L8 gate, growing with L, 52 fF on PGL in all (about 2 %/V of ripple). Partly
   mended by metal1 flags under the gate ends (30 fF). Sign-off judges this extraction.
54. **Every leaf drawn: the slow_cold ripple at 3.20 %/V and the slow_cold power-up at 33 us**
   (trim and start-up benches, slow_cold, all eight leaves extracted: the repaired OTA of item 49
   with the mirrors of item 51; limits 3 %/V and 30 us). The gate lines' route estimates in
   durac_top were still the undrawn plan's 20 fF to VSS each (0.11 and 0.30 %/V of share); VCP
   rippled 24 mV/V and VBC 20 mV/V against VDD. Attempts, each a bench run at slow_cold: (1) the
   gate lines' routes estimated as drawn, shielded to VDD (R35: 62 fF to VDD and 1.9 fF to VSS
   each, the ratio the drawn leaves keep), CV (VCP to VDD) and CBC (VBC to VDD) 0.49 -> 2.0 pF:
   psr_1mhz 2.99 %/V, but the power-up took 33.4 us: CBC's 250 nA sink held VBC, and so ISUM, off
   until 24 us, and VBL's 2 pF bypass on its ISUM/32 sink held the output steering (MSI) off until
   about 35 us; (2) CBC back to 0.49 pF, a start-up clamp on VBL (MCLB, as MCLP on VCL), and the
   OTA's tail and fold sinks doubled for the CTAT loop's slew: settle 32.9 us, psr 3.23 %/V, and
   the PTAT OTA's systematic offset reached 1.16 mV at fast_hot, 105 C (the loads' current rose
   from 3 to 5 units): the OTA change was taken back; (3) without it: settle 29.4 us, psr 3.07 %/V.
   What-if runs on edited extracted views (bench runs, slow_cold): CV back to 0.49 pF 2.86 %/V; a
   4.3x larger CVL 3.06; 2.5 fF more from ISUM to VDD 3.15; CBL halved 3.05; CBC halved 2.95; the
   OTA's second stage 64 fingers -0.08 %/V; Cc_C 13.5 -> 9.0 pF +0.09 %/V and the power-up
   29.4 -> 24.2 us (the CTAT OTA, biased from I_P since R28, slews Cc_C at Itail/Cc, 7-10 mV/us at
   -40 C), pm_ctat 89.3 degrees at slow_cold, -40 C. Kept: the routes as drawn, CV and CBC at
   0.49 pF, MCLB, the second stage at 64 fingers, Cc_C 9.0 pF: psr_1mhz 2.86, 2.51, 1.89 %/V at
   slow_cold, tt, fast_hot; settle 24.0 us at slow_cold; idd 80.9 uA at tt and 88.5 at fast_hot
   (what-if runs; the sign-off run's figures are in the README).
55. **Layout faults met while drawing the five leaves** (DRC or LVS of signoff): a W10 driver more
   than 20 um from its well tie under 25-28 gate tracks (LU.a; two PMOS rows of drivers); CF as
   2 x 2 MIMs gave a 55 um metal5 plate (Slt.c.M5; four MIMs in a row); a well strip 0.3 um from the
   tie of the row below (NW.f1); MIMs placed over the buses when Magic's box values were read as
   internal units (M4.b and an LVS short); the start-up's small MIMs side by side, one's metal5
   lead through another's plate (a VDD-VSS short; one column); the bypass caps' plates swapped
   against the schematic (LVS); CBC grown to two MIMs over the row beside it, its VDD tie stack on
   a VSS guard track (a VDD-VSS short; placed right of both bias rows), and as 1 x 2 at the cell's
   bottom edge Magic placed the second MIM on the first ('would end up on top of an identical
   copy'; drawn 2 x 1).
56. **The slope mirror's DNL over the 20 mismatch samples: 0.740 LSB** (mirror bench, tt, 20
   samples, the sign-off run of the drawn macro; row slope_dnl_mismatch, 0.5 LSB; two samples
   over): the CTAT bit groups are unit fingers W1 L4 with one mismatch draw a group, and the
   major carry (bit 6 against bits 0-5) carries about 0.6 LSB of sigma (design review R31). The
   level mirror's, 1 LSB allowed (the level step reads the codes either side), holds. Not mended
   at this landing: halving the units' sigma needs four times their area, a redraw of the slope
   array. The slope code's step error reaches the trimmed output through the tempco, which holds
   in every sample.
57. **The planted slope fault could not be drawn** (sign-off run of the drawn macro): the fault of
   the model's landing (bit 3 with 7 units in the schematic alone) no longer matches the drawn and
   extracted slope mirror, and SLOPE3 and SLOPE4 crossed in durac_top instead left the mirror
   bench's code-change .nodeset lines on the wrong cascode gates, so Newton failed at code 8 and
   the row gave no value (the bench refused the step, as it must). The planted circuit fault is
   now the slope mirror's gate lines crossed in durac_top (PGC on its PGP port): tempco 3.62 %
   at tt (bench run), which moves the model's slope coefficients (measured against I_C).
58. **The 1 ms power-up ran over the step's time limit** (start-up bench with DURAC_RAMP_S=1e-3,
   tt and slow_cold, every leaf extracted, beside other simulations): the 1.09 ms transient at the
   power-up's 10 ns largest step took over the 600 s that every step was allowed, and the bench
   refused it. Fix (benches/macro.py): a power-up's allowance grows with the time it simulates
   (600 s for the plan's 100 us run); both runs then finished in about 12 minutes, live from VDD
   1.80 V (tt) and 2.04 V (slow_cold).
59. **The 1 MHz ripple at the fast process, cold: 3.08 %/V** (trim bench at fast_hot's process,
   res, cap and hbt with -40 C and 3.0 V, every leaf extracted; 3.05 %/V at 3.6 V; limit 3). The
   fast process's ripple grows as it gets cold (1.94 %/V at 105 C and 2.61 at 27 C, both 3.0 V);
   tt at -40 C, 3.0 V gave 2.95. The corners had taken the ripple at their own supply and
   temperature alone, so the fast process was judged hot, where it is lowest; row psr_1mhz_ends
   now takes every process at both supply ends and both temperature ends. Cause: the level
   mirror's diode line PGL filters little at 1 MHz there (a current injected at PGL reaches IOUT
   at 0.57 A/A and -68 degrees at 1.1 MHz, against 0.79 at DC), and faster, colder devices filter
   less, so what reaches PGL passes nearly whole. What-if runs on the trim bench's ripple deck at that condition (each source held
   to its rail by 1 uF for ac, or an ideal capacitor added): the ISUM path 0.72 %/V of the total
   as a phasor, PGL's 30 fF to VSS in the extraction 1.14 %/V (item 53), the level mirror's
   other lines about 1.2 %/V (VBL the largest); CF 4 -> 8 pF 2.97 %/V, 4 -> 12 pF 2.87; a PGL
   bypass to VDD of 5, 10, 15 pF 2.78, 2.51, 2.27 (20 MHz 3.58 -> 3.65, 3.70, 3.73), which lowered
   tt and slow_cold at -40 C and the fast process at 27 and 105 C by 0.25-0.6 %/V too. The
   start-up bench at slow_cold with 9.1 and 18.3 pF added on PGL (edited extracted view) settled
   at 26.3 and 28.6 us (23.96 before): in the power-up PGL and VCL come down only as the ISUM
   copy pulls them (IOUT appears about 28 us after the start), about 0.26 us a pF. Fix
   (durac_level_mirror): CPB, 9.1 pF from PGL to VDD as 3 x 3 26 um MIMs. Drawn first as the
   bottom plate over a VDD well (as CVL and CBL), PGL took 11.3 fF more to VSS from the plate's
   edge fringe, which Magic takes out to 8 um whatever lies under it: 2.96 %/V at the fast
   process, -40 C, 3.0 V (bench run; 2.60 with that 11.3 fF cancelled in the deck); a well 9 um
   beyond the plate still left 7.3 fF. Drawn with PGL as the top plate inside VDD guard rings
   (the Miller caps' drawing), so that the VDD bottom plate lies between PGL and the substrate:
   1.9 fF more, 2.66 %/V there (bench run), settling at slow_cold 26.33 us (bench run). Sign-off
   run of the fix (`.ci/run` on a clean clone): psr_1mhz_ends worst 2.66 %/V (fast process, -40 C,
   3.0 V), tt 2.48 and slow_cold 2.37 at -40 C, every 105 C point 1.55-1.60; at the corners'
   own points 2.06 (tt), 2.34 (slow_cold), 1.56 (fast_hot), against 2.51, 2.88, 1.90 before;
   psr_20mhz (stretch) at the corners' points 3.17, 3.52, 2.63 against 3.13, 3.44, 2.58 (at most
   2.4 % worse), worst of the ends 3.82 (tt, -40 C, 3.6 V); settle 18.94, 26.33, 16.40 us against
   17.08, 23.96, 14.56; slope_dnl_mismatch 0.740 LSB as before.
