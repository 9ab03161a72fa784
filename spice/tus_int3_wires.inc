* INT3 WIRE LOADS (estimate)
* Per unit cap_cmim: 1.2 fF bottom plate, 0.5 fF top plate, as for INT1.
.param wl3_bot=1.2f wl3_top=0.5f
* virtual grounds
cw3_gp xint3.gp vss {15f + 102*wl3_top}
cw3_gn xint3.gn vss {15f + 102*wl3_top}
* shared right plates
cw3_rp xint3.rp vss {10f + (18+12)*wl3_top}
cw3_rn xint3.rn vss {10f + (18+12)*wl3_top}
* switched bottom plates
cw3_a1p xint3.a1p vss {5f + 18*wl3_bot}
cw3_a1n xint3.a1n vss {5f + 18*wl3_bot}
cw3_a2p xint3.a2p vss {5f + 12*wl3_bot}
cw3_a2n xint3.a2n vss {5f + 12*wl3_bot}
* outputs: C_int bottom plates, the runs to INT2 and to the output pins
cw3_outp outp vss {40f + 102*wl3_bot}
cw3_outn outn vss {40f + 102*wl3_bot}
