* durac_top: the whole Durac reference.
* Pins: VDD VSS IOUT ITEST SLOPE0..6 LEVEL0..7 TEST_EN TEST_SEL1 TEST_SEL0
*   IOUT  = (I_P + SLOPE/64 I_C) (128+LEVEL)/256, about 10 uA after trim
*   ITEST = tester pin: TEST_EN=1 with TEST_SEL=00 a copy of I_P, 01 a copy of I_C, 1x the output
*           array itself, steered from IOUT (design review R6); open while TEST_EN=0
.subckt durac_top VDD VSS IOUT ITEST SLOPE0 SLOPE1 SLOPE2 SLOPE3 SLOPE4 SLOPE5 SLOPE6
+ LEVEL0 LEVEL1 LEVEL2 LEVEL3 LEVEL4 LEVEL5 LEVEL6 LEVEL7 TEST_EN TEST_SEL1 TEST_SEL0
XGEN   VDD VSS VCP PGP PGC durac_gen
XCBIAS VDD VSS PGP VCP durac_cascode_bias
XSLOPE VDD VSS PGP PGC VCP SLOPE0 SLOPE1 SLOPE2 SLOPE3 SLOPE4 SLOPE5 SLOPE6 ISUM durac_slope_mirror
XLEVEL VDD VSS ISUM LEVEL0 LEVEL1 LEVEL2 LEVEL3 LEVEL4 LEVEL5 LEVEL6 LEVEL7 TEST_EN TEST_SEL1
+ IOUT ITEST durac_level_mirror
XTEST  VDD VSS PGP PGC VCP TEST_EN TEST_SEL0 TEST_SEL1 ITEST durac_test_sense
* Wire loads of the gate lines across the macro: estimates, until drawn (about 200 um of
* minimum-width metal each, ~0.1 fF/um, taken to VSS: the side that spoils the lines' VDD tracking),
* as kit MIM caps of 20 fF (3.65 um square at 1.5 fF/um2).
XCW_PGP PGP VSS cap_cmim w=3.65u l=3.65u m=1
XCW_PGC PGC VSS cap_cmim w=3.65u l=3.65u m=1
* Routes between the drawn mirrors, shielded to VSS as they will be drawn (metal2 between VSS
* guard tracks 0.3 um away, no VDD well under: 0.31 fF/um to VSS in Magic's extraction of such a
* line, 200 um long; to VDD the 3 % of that which the drawn ISUM of the slope mirror keeps, the
* worst of the drawn ISUM and IOUT nets, 0.3-3 %). Lengths from the drawn cells side by side
* (durac_slope_mirror 219 x 419 um left of durac_level_mirror 586 x 801 um, 9 um apart, bottoms
* aligned): ISUM from the slope mirror's port (2, 13 um) to the level mirror's (3, 12 um), about
* 229 um; IOUT from the level mirror's port (2, 121 um) along the gap between the two cells to the
* macro's bottom edge, about 149 um.
* 71 fF: 229 um x 0.31 fF/um
XCW_ISUM_S ISUM VSS cap_cmim w=6.88u l=6.88u m=1
* 2.1 fF: 3 % of XCW_ISUM_S
XCW_ISUM_D ISUM VDD cap_cmim w=1.19u l=1.19u m=1
* 46 fF: 149 um x 0.31 fF/um
XCW_IOUT_S IOUT VSS cap_cmim w=5.55u l=5.55u m=1
* 1.4 fF: 3 % of XCW_IOUT_S
XCW_IOUT_D IOUT VDD cap_cmim w=0.96u l=0.96u m=1
.ends durac_top
