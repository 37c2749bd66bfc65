* durac_gen: the PTAT and CTAT generators closed by their error amplifiers.
* Leaves (xschem/): durac_cores, durac_ota (twice, identical), durac_miller, durac_startup.
* Polarity (design review R1): each OTA's OUT rises with INP; a rising gate line lowers its current.
*   PTAT loop: INP=VB (R_PTAT side), INN=VA (Q1): more current raises VB-VA, PGP rises, current falls.
*   CTAT loop: INP=VR (R_CTAT), INN=VD (Q3): more current raises VR, PGC rises, current falls.
* Bias (R7): an OTA's tail never hangs on its own output: the PTAT OTA is biased from PGC,
* the CTAT OTA from PGP. Each loop has its own Miller cap (R2), returned to the VDD-referenced
* first-stage output CMP so the gate lines follow VDD at high frequency (R3).
.subckt durac_gen VDD VSS VCP PGP PGC
XCORES VDD VSS VCP PGP PGC VA VB VD VR durac_cores
XOTAP  VDD VSS VB VA PGP CMPP PGC durac_ota
XOTAC  VDD VSS VR VD PGC CMPC PGP durac_ota
XCC    CMPP PGP CMPC PGC durac_miller
XSTART VDD VSS PGP PGC VCP durac_startup
.ends durac_gen
