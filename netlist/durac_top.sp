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
.ends durac_top
