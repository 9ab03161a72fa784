.include tus_int2.sp
.include tus_int3.sp
.subckt tus_filter inp inn outp outn vcm phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0
+ cal_hold cmp_clk cmp_swap cmp_out avdd dvdd vss

* POLARITIES
* A higher trim code moves the output offset up. cmp_out = (V(outp) > V(outn)) xor cmp_swap, taken
* at each cmp_clk pulse and held between.

* CLOCK AND BIAS
xclk phi1 phi2 p1 p1b p2 p2b avdd vss tus_clkbuf
xbias ib1 ib2 ib3 ibd avdd vss tus_bias

* LEVEL SHIFTERS
* 1.2 V logic pins up to avdd
xls5 trim5 t5 t5b dvdd avdd vss tus_lsup
xls4 trim4 t4 t4b dvdd avdd vss tus_lsup
xls3 trim3 t3 t3b dvdd avdd vss tus_lsup
xls2 trim2 t2 t2b dvdd avdd vss tus_lsup
xls1 trim1 t1 t1b dvdd avdd vss tus_lsup
xls0 trim0 t0 t0b dvdd avdd vss tus_lsup
xlsh cal_hold hold holdb dvdd avdd vss tus_lsup
xlsc cmp_clk cclk cclkb dvdd avdd vss tus_lsup
xlss cmp_swap swap swapb dvdd avdd vss tus_lsup

* HOLD MUX
* the input while cal_hold is low, vcm while it is high
xmip inp up holdb hold avdd vss tus_tg
xmin inn un holdb hold avdd vss tus_tg
xmvp vcm up hold holdb avdd vss tus_tg
xmvn vcm un hold holdb avdd vss tus_tg

* TRIM DAC AND INTEGRATORS
* I(iop) - I(ion) = (2 code - 63) I_u into OTA1's folding nodes
xdac t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b trp trn vcm ibd avdd vss tus_trimdac
xint1 up un i2p i2n v1p v1n vcm trp trn ib1 p1 p1b p2 p2b avdd vss tus_int1
xint2 v1p v1n outp outn i2p i2n vcm ib2 p1 p1b p2 p2b avdd vss tus_int2
xint3 i2p i2n outp outn vcm ib3 p1 p1b p2 p2b avdd vss tus_int3

* COMPARATOR
* on the output, its decision down to the 1.2 V logic
xcmp outp outn swap swapb cclk q avdd vss tus_comp
xlsd q cmp_out dvdd avdd vss tus_lsdn

* WIRE LOADS
.include tus_filter_wires.inc
.include tus_int2_wires.inc
.include tus_int3_wires.inc
.ends tus_filter
