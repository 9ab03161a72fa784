* INT2 WIRE LOADS (estimate)
* Per unit cap_cmim: 1.2 fF bottom plate, 0.5 fF top plate, as for INT1.
.param wl2_bot=1.2f wl2_top=0.5f
* virtual grounds
cw2_gp xint2.gp vss {15f + 141*wl2_top}
cw2_gn xint2.gn vss {15f + 141*wl2_top}
* shared right plates
cw2_rp xint2.rp vss {10f + (16+12)*wl2_top}
cw2_rn xint2.rn vss {10f + (16+12)*wl2_top}
* switched bottom plates
cw2_a1p xint2.a1p vss {5f + 16*wl2_bot}
cw2_a1n xint2.a1n vss {5f + 16*wl2_bot}
cw2_a2p xint2.a2p vss {5f + 12*wl2_bot}
cw2_a2n xint2.a2n vss {5f + 12*wl2_bot}
* outputs: C_int bottom plates and the runs to INT1 and INT3
cw2_outp i2p vss {40f + 141*wl2_bot}
cw2_outn i2n vss {40f + 141*wl2_bot}
