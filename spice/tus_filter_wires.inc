* TOP-LEVEL WIRE LOADS (estimate)
* phases: about 1.5 mm of Metal2 each across the three integrators
cw_p1 p1 vss 150f
cw_p1b p1b vss 150f
cw_p2 p2 vss 150f
cw_p2b p2b vss 150f
* bias lines to the OTAs and the DAC
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
cw_ib3 ib3 vss 20f
cw_ibd ibd vss 20f
* hold mux into INT1
cw_up up vss 15f
cw_un un vss 15f
* comparator inputs, clock and decision
cw_cmpp outp vss 20f
cw_cmpn outn vss 20f
cw_cclk cclk vss 20f
cw_q q vss 20f
