powerup: whole filter from a supply ramp with every node at 0 V, input held at vcm, no initial state
.include ../spice/tus_filter.sp
.param fclk=128k tper={1/fclk} tr=15n gap=100n rs=600 cload=5p cpin=2p tramp=20u

* SUPPLIES
* avdd, dvdd and the vcm reference rise together from 0 V in 20 us
vdd avdd 0 pwl(0 0 {tramp} {vdd})
vddl dvdd 0 pwl(0 0 {tramp} {vddl})
vref vcm 0 pwl(0 0 {tramp} 1.5)

* SOURCE
rsp vcm inp {rs}
rsn vcm inn {rs}
cpp inp 0 {cpin}
cpn inn 0 {cpin}

* PHASES
* The bench's phase generator runs from avdd, so its levels follow the ramp; then 1 kOhm into 5 pF
* as in the other whole-filter decks.
vu1 ph1u 0 pulse(1 0 {tper/2-gap-tr} {tr} {tr} {tper/2+gap-tr} {tper})
vu2 ph2u 0 pulse(0 1 {tper/2-tr} {tr} {tr} {tper/2-gap-tr} {tper})
bp1 phi1s 0 v=v(avdd)*v(ph1u)
bp2 phi2s 0 v=v(avdd)*v(ph2u)
rp1 phi1s phi1 1k
cp1 phi1 0 5p
rp2 phi2s phi2 1k
cp2 phi2 0 5p

* LOGIC PINS
* cal_hold high and mid-scale code 32, as the calibration logic holds them out of reset
bt5 trim5 0 v=v(dvdd)
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
bhold cal_hold 0 v=v(dvdd)
vswap cmp_swap 0 0
* one strobe in the middle of phi2 of period 8, after the ramp, sets the SR latch (DR7)
vclk cmp_clk 0 pwl(0 0 {8.75*tper} 0 {8.75*tper+tr} {vddl} {9.0*tper} {vddl} {9.0*tper+tr} 0)
* Not part of the circuit: a source into a resistor of its own whose corners put breakpoints 3, 3.5
* and 4 ns after each cmp_clk edge starts, where the comparator's level shifter and latch switch;
* under trtol 50 the trim bench's runs stopped 4 to 5 ns into a cmp_clk edge without them (R17).
vbk3 bk3 0 pwl(0 0 {8.75*tper+3e-9} 0 {8.75*tper+3.5e-9} 1 {8.75*tper+4e-9} 0 {9.0*tper+3e-9} 0 {9.0*tper+3.5e-9} 1 {9.0*tper+4e-9} 0)
rbk3 bk3 0 1k

xdut inp inn outp outn vcm phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 cal_hold cmp_clk cmp_swap
+ cmp_out avdd dvdd 0 tus_filter
cl1 outp 0 {cload}
cl2 outn 0 {cload}

* STEP PACING AND BREAKPOINTS
* Not part of the circuit. Through the supply ramp and 10 us past it the nine level shifters flip
* and the bias starts away from any phase edge, and the step must stay at 10 ns or less: a sine of
* 12 MHz into a 1 kOhm, 1 pF network of its own, switched off at 30 us, holds it there by its
* truncation error (5058 points in the first 30 us at fast_hot, 5.9 ns on average). A 10 ns
* breakpoint grid does not: with it and a 400 ns cap fast_hot stopped with 'timestep too small' on
* inp at 11.2 us, under the default trtol too. bk1 and bk2 put two
* breakpoints 12 and 13 ns after each phase ramp starts (phi1 falls at T/2 - gap - tr and rises at
* T - tr, phi2 rises at T/2 - tr and falls at T - gap - tr), as in filter_bench.inc; bk3 3, 3.5 and
* 4 ns after each cmp_clk edge starts. Between them trtol 50 and the 400 ns step cap of the tran
* line serve (R17, P7; doc/design-notes.md has the runs).
bpace pace 0 v={time < 30u ? sin(2*3.14159265*12meg*time) : 0}
rpace pace pc 1k
cpace pc 0 1p
vbk1 bk1 0 pulse(0 1 {tper/2-gap-tr+12n} 1n 1n {tper/2+gap-1n} {tper})
rbk1 bk1 0 1k
vbk2 bk2 0 pulse(0 1 {tper/2-tr+12n} 1n 1n {tper/2-gap-1n} {tper})
rbk2 bk2 0 1k

.options method=gear reltol=1e-4 trtol=50
.control
save v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.i2p) v(xdut.i2n) v(vcm)
* Steps near 10 ns through the ramp (the pacer): the nine level shifters flip together while the
* supplies ramp (ss, -40 C: avdd 1.9 V, dvdd 0.68 V), and the hold mux switches in about 10 ns; a
* 20 ns cap there stopped at slow_cold with 'timestep too small' on inp, a 100 ns cap at tt when the
* bias started. After the pacer stops (30 us) the step cap is 400 ns.
tran 10n 0.5m 0 400n uic

* OUTPUT COMMON MODE AFTER 64 PERIODS
* each integrator's (p + n)/2 - vcm, mean over the last period
let cmv1 = (v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm)
let cmi2 = (v(xdut.i2p) + v(xdut.i2n))/2 - v(vcm)
let cmv3 = (v(outp) + v(outn))/2 - v(vcm)
meas tran cmv1_end avg cmv1 from=492.1875u to=500u
meas tran cmi2_end avg cmi2 from=492.1875u to=500u
meas tran cmv3_end avg cmv3 from=492.1875u to=500u
let v1_cm_mv = 1e3*abs(cmv1_end)
let i2_cm_mv = 1e3*abs(cmi2_end)
let v3_cm_mv = 1e3*abs(cmv3_end)
echo "v1_cm_mv = $&v1_cm_mv"
echo "i2_cm_mv = $&i2_cm_mv"
echo "v3_cm_mv = $&v3_cm_mv"

* DIFFERENTIAL OUTPUT
* at the end of phi1 of the last period, where the output is valid
let vdiff = v(outp) - v(outn)
meas tran vout_end find vdiff at=495.9575u
let vout_mv = 1e3*abs(vout_end)
echo "vout_mv = $&vout_mv"
.endc
.end
