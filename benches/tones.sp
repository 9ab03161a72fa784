tones: whole filter on transistors, coherent 1 kHz and 12 kHz sines through 600 ohm per side
.include filter_bench.inc
.include filter_steps.inc

* SOURCES
* 1 kHz and 12 kHz each make whole cycles in 128 periods (1 ms), so each has its own DFT bin.
* differential input amplitudes (peak): 0.8146 V at 1 kHz gives 1.6 Vpp at the output at -0.157 dB
.param ain=0.8146 a12=0.20365
* Start on the sines' steady state: `python3 python/ladder.py --ic 3.78e-6 1e3 0.8146 12e3 0.20365`.
* 32 periods settle what the ideal equations leave out before the 1 ms record.
.param v1ic=-0.128488 i2ic=-0.122168 v3ic=-0.419088
vdd avdd 0 {vdd}
vsp sinp x12p sin(1.5 {ain/2} 1k)
vsp12 x12p 0 sin(0 {a12/2} 12k)
vsn sinn x12n sin(1.5 {-ain/2} 1k)
vsn12 x12n 0 sin(0 {-a12/2} 12k)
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
* set long before any record (DR7); INT3's output is held then (DR13)
vclk cmp_clk 0 pwl(0 0 {2.75*tper} 0 {2.75*tper+tr} {vddl} {3.0*tper} {vddl} {3.0*tper+tr} 0)
* Not part of the circuit: a source into a resistor of its own whose corners put breakpoints 3, 3.5
* and 4 ns after each cmp_clk edge starts, where the comparator's level shifter and latch switch;
* under trtol 50 the trim bench's runs stopped 4 to 5 ns into a cmp_clk edge without them (R17).
vbk3 bk3 0 pwl(0 0 {2.75*tper+3e-9} 0 {2.75*tper+3.5e-9} 1 {2.75*tper+4e-9} 0 {3.0*tper+3e-9} 0 {3.0*tper+3.5e-9} 1 {3.0*tper+4e-9} 0)
rbk3 bk3 0 1k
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
save v(outp) v(outn) v(sinp) v(sinn) v(avdd) v(dvdd) i(vdd) i(vddl) v(xdut.q)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.i2p) v(xdut.i2n) v(vcm)
tran 100n 1.25m 0 400n

* POWER
* both supplies, averaged over the 1 ms record
let pwr = -v(avdd)*i(vdd) - v(dvdd)*i(vddl)
meas tran pavg avg pwr from=0.25m to=1.25m
let power_mw = pavg*1e3
echo "power_mw = $&power_mw"

* LATCH
* q within 10 % of a rail means the SR latch is set (DR7)
meas tran comp_q_v find v(xdut.q) at=1.249m
meas tran vavdd_end find v(avdd) at=1.249m
let latch_set = (comp_q_v lt 0.1*vavdd_end) or (comp_q_v gt 0.9*vavdd_end)
echo "latch_set = $&latch_set"

* OUTPUT COMMON MODE
* each integrator's (p + n)/2 - vcm over the record: the mean, and the largest excursion
let cmv1 = (v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm)
let cmi2 = (v(xdut.i2p) + v(xdut.i2n))/2 - v(vcm)
let cmv3 = (v(outp) + v(outn))/2 - v(vcm)
meas tran cmv1_avg avg cmv1 from=0.25m to=1.25m
meas tran cmv1_max max cmv1 from=0.25m to=1.25m
meas tran cmv1_min min cmv1 from=0.25m to=1.25m
meas tran cmi2_avg avg cmi2 from=0.25m to=1.25m
meas tran cmi2_max max cmi2 from=0.25m to=1.25m
meas tran cmi2_min min cmi2 from=0.25m to=1.25m
meas tran cmv3_avg avg cmv3 from=0.25m to=1.25m
meas tran cmv3_max max cmv3 from=0.25m to=1.25m
meas tran cmv3_min min cmv3 from=0.25m to=1.25m
let v1_cm_mv = 1e3*abs(cmv1_avg)
let i2_cm_mv = 1e3*abs(cmi2_avg)
let v3_cm_mv = 1e3*abs(cmv3_avg)
let v1_cm_peak_mv = 1e3*max(abs(cmv1_max), abs(cmv1_min))
let i2_cm_peak_mv = 1e3*max(abs(cmi2_max), abs(cmi2_min))
let v3_cm_peak_mv = 1e3*max(abs(cmv3_max), abs(cmv3_min))
let v1_cm_pp_mv = 1e3*(cmv1_max - cmv1_min)
let i2_cm_pp_mv = 1e3*(cmi2_max - cmi2_min)
let v3_cm_pp_mv = 1e3*(cmv3_max - cmv3_min)
echo "v1_cm_mv = $&v1_cm_mv"
echo "i2_cm_mv = $&i2_cm_mv"
echo "v3_cm_mv = $&v3_cm_mv"
echo "v1_cm_peak_mv = $&v1_cm_peak_mv"
echo "i2_cm_peak_mv = $&i2_cm_peak_mv"
echo "v3_cm_peak_mv = $&v3_cm_peak_mv"
echo "v1_cm_pp_mv = $&v1_cm_pp_mv"
echo "i2_cm_pp_mv = $&i2_cm_pp_mv"
echo "v3_cm_pp_mv = $&v3_cm_pp_mv"

wrdata tones.txt v(outp) v(outn) v(sinp) v(sinn)
.endc
.end
