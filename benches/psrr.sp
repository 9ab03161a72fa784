psrr: whole filter on transistors, 100 mV 1 kHz ripple on avdd, input held at vcm
.include filter_bench.inc
.include filter_steps.inc
.param ripple=0.1 fripple=1k
* Start on the offset that code 63 sets: `python3 python/ladder.py --offset-ic 0.0315`. The
* settling that remains is fitted out with the ladder's modes in python/psrr.py. 84 periods: 20 from
* the initial state, then a record of 64, half a cycle of the ripple, fitted at its known frequency.
* After 8 periods the bias and common-mode loops still settle in ways the ladder's modes leave out
* (fit residual about 5 uV; the 1 kHz figure of tt sample 1 read 74.7 uV, against 51.9 uV from
* period 20, where the residual is under 0.4 uV; R17, doc/design-notes.md).
.param v1ic=0.023625 i2ic=0.021000 v3ic=0.031500
vdd avdd 0 sin({vdd} {ripple} {fripple})
vsp sinp 0 1.5
vsn sinn 0 1.5
* code 63, where supply modulation of the DAC current shows (DR11)
vt5 trim5 0 {vddl}
vt4 trim4 0 {vddl}
vt3 trim3 0 {vddl}
vt2 trim2 0 {vddl}
vt1 trim1 0 {vddl}
vt0 trim0 0 {vddl}
vhold cal_hold 0 0
vswap cmp_swap 0 0
* one strobe of the comparator in the middle of phi2 of the third period (DR7)
vclk cmp_clk 0 pwl(0 0 {2.75*tper} 0 {2.75*tper+tr} {vddl} {3.0*tper} {vddl} {3.0*tper+tr} 0)
* Not part of the circuit: a source into a resistor of its own whose corners put breakpoints 3, 3.5
* and 4 ns after each cmp_clk edge starts, where the comparator's level shifter and latch switch;
* under trtol 50 the trim bench's runs stopped 4 to 5 ns into a cmp_clk edge without them (R17).
vbk3 bk3 0 pwl(0 0 {2.75*tper+3e-9} 0 {2.75*tper+3.5e-9} 1 {2.75*tper+4e-9} 0 {3.0*tper+3e-9} 0 {3.0*tper+3.5e-9} 1 {3.0*tper+4e-9} 0)
rbk3 bk3 0 1k
* level shifters at code 63 as guesses: from all-zero guesses the operating point went NaN at tt
.nodeset v(xdut.xls5.ab)=0 v(xdut.xls5.n1)=0 v(xdut.xls5.n2)={vdd} v(xdut.t5)={vdd} v(xdut.t5b)=0
+ v(xdut.xls4.ab)=0 v(xdut.xls4.n1)=0 v(xdut.xls4.n2)={vdd} v(xdut.t4)={vdd} v(xdut.t4b)=0
+ v(xdut.xls3.ab)=0 v(xdut.xls3.n1)=0 v(xdut.xls3.n2)={vdd} v(xdut.t3)={vdd} v(xdut.t3b)=0
+ v(xdut.xls2.ab)=0 v(xdut.xls2.n1)=0 v(xdut.xls2.n2)={vdd} v(xdut.t2)={vdd} v(xdut.t2b)=0
+ v(xdut.xls1.ab)=0 v(xdut.xls1.n1)=0 v(xdut.xls1.n2)={vdd} v(xdut.t1)={vdd} v(xdut.t1b)=0
+ v(xdut.xls0.ab)=0 v(xdut.xls0.n1)=0 v(xdut.xls0.n2)={vdd} v(xdut.t0)={vdd} v(xdut.t0b)=0
+ v(xdut.xlsh.ab)={vddl} v(xdut.xlsh.n1)={vdd} v(xdut.xlsh.n2)=0 v(xdut.hold)=0 v(xdut.holdb)={vdd}
+ v(xdut.xlsc.ab)={vddl} v(xdut.xlsc.n1)={vdd} v(xdut.xlsc.n2)=0 v(xdut.cclk)=0 v(xdut.cclkb)={vdd}
+ v(xdut.xlss.ab)={vddl} v(xdut.xlss.n1)={vdd} v(xdut.xlss.n2)=0 v(xdut.swap)=0 v(xdut.swapb)={vdd}
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(avdd)
tran 100n 0.65625m 0 400n
wrdata psrr.txt v(outp) v(outn) v(avdd)
.endc
.end
