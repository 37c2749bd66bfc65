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
* Routes of the gate lines from the generator to the slope mirror, test sense, cascode bias and
* start-up, shielded to VDD as the drawn leaves' lines are (R35: metal2 between VDD guard tracks
* over a VDD well): about 200 um each at the 0.31 fF/um of such a line in Magic's extraction, to
* VDD; to VSS 3 % of that (the drawn leaves keep 0.6-1.3 % of PGP's and PGC's capacitance to VSS:
* slope mirror 2.5 of 326 fF, test sense 3.0 of 261 fF on PGP).
* 62 fF: 200 um x 0.31 fF/um
XCW_PGP_D PGP VDD cap_cmim w=6.43u l=6.43u m=1
XCW_PGC_D PGC VDD cap_cmim w=6.43u l=6.43u m=1
* 1.9 fF: 3 % of the above
XCW_PGP_S PGP VSS cap_cmim w=1.13u l=1.13u m=1
XCW_PGC_S PGC VSS cap_cmim w=1.13u l=1.13u m=1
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
