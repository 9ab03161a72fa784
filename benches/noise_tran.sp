noise_tran: whole filter on transistors, input at vcm, seeded trrandom sources at the OTAs' inputs
.include ../build/bench/filter_bench_noisy.inc

* NOISE SOURCES
* python/noise_tran.py writes nts (the sources' hold time) and nsig1..3 (rms of each held draw,
* sized from the OTA's .noise: white density S_w, rms sqrt(S_w/(2 nts)), times nscale) into a .param
* line above this deck, and compares the output samples with the estimate of python/noise.py. The
* draws follow the fixed seed of signoff's header (ngspice keeps the first seed option it reads).
* Each source steps every nts with a breakpoint.

* SOURCES
* both inputs at vcm through the bench's 600 ohm: the output holds only the offset and the noise
vdd avdd 0 {vdd}
vsp sinp 0 1.5
vsn sinn 0 1.5
* trim code 32: mid-scale
vt5 trim5 0 {vddl}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vhold cal_hold 0 0
vswap cmp_swap 0 0
* one strobe of the comparator in the middle of phi2 of the third period, so that the SR latch is
* set long before the record (DR7)
vclk cmp_clk 0 pwl(0 0 {2.75*tper} 0 {2.75*tper+tr} {vddl} {3.0*tper} {vddl} {3.0*tper+tr} 0)
* start on zero states: the mid-scale code's output offset (under 1 mV) decays with the slowest
* mode (17 periods) before the record
.param v1ic=0 i2ic=0 v3ic=0
* The level shifters' states at t = 0 as guesses: from all-zero guesses the operating point went NaN.
.nodeset v(xdut.xls5.ab)=0 v(xdut.xls5.n1)=0 v(xdut.xls5.n2)={vdd} v(xdut.t5)={vdd} v(xdut.t5b)=0
+ v(xdut.xls4.ab)={vddl} v(xdut.xls4.n1)={vdd} v(xdut.xls4.n2)=0 v(xdut.t4)=0 v(xdut.t4b)={vdd}
+ v(xdut.xls3.ab)={vddl} v(xdut.xls3.n1)={vdd} v(xdut.xls3.n2)=0 v(xdut.t3)=0 v(xdut.t3b)={vdd}
+ v(xdut.xls2.ab)={vddl} v(xdut.xls2.n1)={vdd} v(xdut.xls2.n2)=0 v(xdut.t2)=0 v(xdut.t2b)={vdd}
+ v(xdut.xls1.ab)={vddl} v(xdut.xls1.n1)={vdd} v(xdut.xls1.n2)=0 v(xdut.t1)=0 v(xdut.t1b)={vdd}
+ v(xdut.xls0.ab)={vddl} v(xdut.xls0.n1)={vdd} v(xdut.xls0.n2)=0 v(xdut.t0)=0 v(xdut.t0b)={vdd}
+ v(xdut.xlsh.ab)={vddl} v(xdut.xlsh.n1)={vdd} v(xdut.xlsh.n2)=0 v(xdut.hold)=0 v(xdut.holdb)={vdd}
+ v(xdut.xlsc.ab)={vddl} v(xdut.xlsc.n1)={vdd} v(xdut.xlsc.n2)=0 v(xdut.cclk)=0 v(xdut.cclkb)={vdd}
+ v(xdut.xlss.ab)={vddl} v(xdut.xlss.n1)={vdd} v(xdut.xlss.n2)=0 v(xdut.swap)=0 v(xdut.swapb)={vdd}
.control
set wr_singlescale
set wr_vecnames
* the outputs, and each integrator's virtual grounds: the voltage across C_int is v(out) - v(g), so
* v(gp) - v(gn) at the end of a phase is the OTA's sampled noise of that phase
save v(outp) v(outn) v(xdut.xint1.gp) v(xdut.xint1.gn) v(xdut.xint2.gp) v(xdut.xint2.gn)
+ v(xdut.xint3.gp) v(xdut.xint3.gn)
tran 100n $&tstop 0 100n
wrdata noise_tran.txt v(outp) v(outn) v(xdut.xint1.gp) v(xdut.xint1.gn) v(xdut.xint2.gp) v(xdut.xint2.gn)
+ v(xdut.xint3.gp) v(xdut.xint3.gn)
.endc
.end
