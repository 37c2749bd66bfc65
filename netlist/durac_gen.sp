* durac_gen: the PTAT and CTAT generators closed by their error amplifiers, with the start-up.
* Leaves (xschem/): durac_cores, durac_ota (twice, identical), durac_miller, durac_startup.
* Polarity (R1): each OTA's OUT rises with INP; a rising gate line lowers its current.
*   PTAT loop: INP=VB (R_PTAT side), INN=VA (Q1): more current raises VB-VA, PGP rises, current falls.
*   CTAT loop: INP=VR (R_CTAT), INN=VD (Q3): more current raises VR, PGC rises, current falls.
* Bias (R7, R28): live, each OTA runs from a copy of the other loop's line (the PTAT OTA on PGC, the
* CTAT OTA on PGP), cascoded on VCP, so its current follows the generators, not the supply. Start
* (R15): while that line is dead a VBN branch inside the OTA biases it; the OTA switches the branch
* off once the copy is live, and VBN, the start-up's supply-fed reference, serves the start-up alone.
* The generator pair with its start-up stays the only self-biased loop (R14).
* Start-up (R15, R20, R23): while a line carries under about 6 % of its live unit current, XSTART
* pulls it down through a limiter, pulls VCP down, and injects about 2 uA into VA (PTAT) or VD
* (CTAT), so each OTA sees INN above INP and lowers its line instead of fighting the pull; in the
* live state only leakage flows (picoamps at 105 C). Settling is left to the loops (R19).
* Each loop has its own Miller cap with an rppd nulling resistor (R2, R18), returned to the
* VDD-referenced first-stage node CMP so the gate lines follow VDD at high frequency (R3).
.subckt durac_gen VDD VSS VCP PGP PGC
XCORES VDD VSS VCP PGP PGC VA VB VD VR durac_cores
XOTAP  VDD VSS VB VA PGP CMPP VBN PGC VCP durac_ota
XOTAC  VDD VSS VR VD PGC CMPC VBN PGP VCP durac_ota
XCC    CMPP PGP CMPC PGC VDD durac_miller
XSTART VDD VSS PGP PGC VCP VA VD VBN durac_startup
.ends durac_gen
