* INT1 WIRE LOADS (estimate, dropped once INT1 is extracted)
* Per unit cap_cmim: 1.2 fF from the Metal5 bottom plate to substrate (46 um^2 and 27 um of edge),
* 0.5 fF from the TopMetal1 strap over the top plate.
.param wl1_bot=1.2f wl1_top=0.5f
* virtual grounds: OTA gate runs and C_int top plates
cw1_gp xint1.gp vss {15f + 137*wl1_top}
cw1_gn xint1.gn vss {15f + 137*wl1_top}
* shared right plates: branch top plates
cw1_rp xint1.rp vss {10f + (24+16+18)*wl1_top}
cw1_rn xint1.rn vss {10f + (24+16+18)*wl1_top}
* switched bottom plates
cw1_a1p xint1.a1p vss {5f + 24*wl1_bot}
cw1_a1n xint1.a1n vss {5f + 24*wl1_bot}
cw1_a2p xint1.a2p vss {5f + 16*wl1_bot}
cw1_a2n xint1.a2n vss {5f + 16*wl1_bot}
cw1_a3p xint1.a3p vss {5f + 18*wl1_bot}
cw1_a3n xint1.a3n vss {5f + 18*wl1_bot}
* outputs: C_int bottom plates and the run to INT2
cw1_outp v1p vss {30f + 137*wl1_bot}
cw1_outn v1n vss {30f + 137*wl1_bot}
* trim DAC runs into the folding nodes
cw1_trp trp vss 20f
cw1_trn trn vss 20f
