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

xdut inp inn outp outn vcm phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 cal_hold cmp_clk cmp_swap
+ cmp_out avdd dvdd 0 tus_filter
cl1 outp 0 {cload}
cl2 outn 0 {cload}

.options method=gear reltol=1e-4
.control
save v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.i2p) v(xdut.i2n) v(vcm)
* Step cap 10 ns: the nine level shifters flip together while the supplies ramp (ss, -40 C: avdd 1.9 V,
* dvdd 0.68 V), and the hold mux switches in about 10 ns; a 20 ns cap stopped there at slow_cold with
* 'timestep too small' on inp, a 100 ns cap at tt when the bias started.
tran 10n 0.5m 0 10n uic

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
