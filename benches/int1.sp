int1: the drawn INT1 after a differential input step, overshoot of its output in the charge-transfer phase
.param fclk=128k tper={1/fclk} tr=15n gap=100n rs=600 vstep=1.0 tstep={4.75*tper}
.options method=gear reltol=1e-4
* fixtures around the drawn block, schematics (make benchcells)
.include ../build/bench/tus_clkbuf.spice
.include ../build/bench/tus_bias.spice
.include ../build/bench/tus_trimdac.spice
.include ../build/bench/tus_tg.spice
vdd avdd 0 {vdd}
vref vcm 0 1.5

* PHASES
* the filter bench's phase generator: 1 kOhm into 5 pF a pin, 85 ns of non-overlap
vp1 phi1s 0 pulse({vdd} 0 {tper/2-gap-tr} {tr} {tr} {tper/2+gap-tr} {tper})
vp2 phi2s 0 pulse(0 {vdd} {tper/2-tr} {tr} {tr} {tper/2-gap-tr} {tper})
rp1 phi1s phi1 1k
cp1 phi1 0 5p
rp2 phi2s phi2 1k
cp2 phi2 0 5p
xclk phi1 phi2 p1 p1b p2 p2b avdd 0 tus_clkbuf

* BIAS AND TRIM DAC
* tus_bias feeds INT1 and the DAC; its other outputs go into consumer-like diodes
xbias ib1 ib2 ib3 ibd avdd 0 tus_bias
xl2 ib2 ib2 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xl3 ib3 ib3 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
* code 32, the DAC's mid-scale, on OTA1's folding nodes
vth th 0 {vdd}
vtl tl 0 0
xdac th tl tl tl tl tl tl th th th th th trp trn vcm ibd avdd 0 tus_trimdac

* INPUT STEP
* differential step in phi2, transferred in the next phi1; 600 ohm a side as in the filter
vinp sinp 0 pwl(0 1.5 {tstep} 1.5 {tstep+tr} {1.5+vstep/2})
vinn sinn 0 pwl(0 1.5 {tstep} 1.5 {tstep+tr} {1.5-vstep/2})
rsp sinp up {rs}
rsn sinn un {rs}
* INT2's output held at vcm through its own output resistance
ri2p i2p vcm 1k
ri2n i2n vcm 1k

xdut up un i2p i2n v1p v1n vcm trp trn ib1 p1 p1b p2 p2b avdd 0 tus_int1

* LOAD: INT2'S V1 BRANCH
* as in tus_int2: crossed plates switched to V1 in phi2 and to vcm in phi1; the right plates to
* INT2's virtual ground, here vcm, in phi2
xs1p v1n a1p p2 p2b avdd 0 tus_tg
xs2p vcm a1p p1 p1b avdd 0 tus_tg
xc1p rp a1p cap_cmim w=5.6u l=5.6u m=16
xs1n v1p a1n p2 p2b avdd 0 tus_tg
xs2n vcm a1n p1 p1b avdd 0 tus_tg
xc1n rn a1n cap_cmim w=5.6u l=5.6u m=16
xs7p rp vcm p2 p2b avdd 0 tus_tg
xs8p rp vcm p1 p1b avdd 0 tus_tg
xs7n rn vcm p2 p2b avdd 0 tus_tg
xs8n rn vcm p1 p1b avdd 0 tus_tg

* the virtual grounds and the CMFB gate node have no DC path
.ic v(xdut.gp)=1.5 v(xdut.gn)=1.5 v(xdut.cmfb)=0.85 v(v1p)=1.5 v(v1n)=1.5
.save v(v1p) v(v1n)

.control
* tper, tstep, gap and tr as in the .param line
let tper = 1/128e3
let tstep = 4.75*tper
let tstop = tstep + 1.5*tper
tran 5n $&tstop
let vd = v(v1p)-v(v1n)
* the phi1 after the step: from the held value just before its rising edge to just before it falls
let t1 = tstep + tper/4 - 100n
let t2 = tstep + tper/4 + tper/2 - 200n - 30n
meas tran v_before find vd at=$&t1
meas tran v_settled find vd at=$&t2
meas tran v_max max vd from=$&t1 to=$&t2
meas tran v_min min vd from=$&t1 to=$&t2
let step = v_settled - v_before
let beyond = max((v_max - v_settled)/step, (v_min - v_settled)/step)
let overshoot = abs(100*beyond)
let step_mv = 1000*step
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot"
.endc
.end
