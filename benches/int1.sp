int1: the drawn INT1 after a differential input step: overshoot in the charge-transfer phase, glitch and recovery in the hold phase, swing of the bias nets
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
.save v(v1p) v(v1n) v(p1) v(p2) v(avdd) v(ib1)
* bias nets, each labelled in the drawn block's top cell (probed under a layout fault too)
.save v(xdut.xota.vcp) v(xdut.xota.vcn) v(xdut.vbref) v(xdut.cmfb)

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
* the hold phase after the step (INT2 takes v1 in phi2): phi1's fall e1, phi2's rise e2 and fall
* e3, at half the supply on the buffered phases
meas tran vhalf find v(avdd) at=$&t1
let vhalf = vhalf/2
let ta = tstep + 0.5*tper
meas tran e1 when v(p1)=$&vhalf fall=1 td=$&ta
meas tran e2 when v(p2)=$&vhalf rise=1 td=$&ta
meas tran e3 when v(p2)=$&vhalf fall=1 td=$&ta
* a period of the bias nets before the step
let s1 = tstep - tper
let s2 = tstep - 20n
let bias1 = v(xdut.xota.vcp)
let bias2 = v(xdut.xota.vcn)
let bias3 = v(xdut.vbref)
let bias4 = v(xdut.cmfb)
let bias5 = v(ib1)
* HOLD FIGURES
* held value: v1 20 ns before phi2's fall starts to move it. glitch: the largest excursion from it
* from phi1's fall to phi2's rise, where no branch loads v1 and only the clocks' kicks move it
* (INT2's branch takes charge at phi2's rise by design). recovery: from each edge (e1, e2) to the
* last time before the next edge (e2, the held value's time) that v1 lies 0.1 mV or more off the
* held value; an excursion that outlasts an edge counts from that edge.
let th = e3 - 20n
meas tran vh find vd at=$&th
let dev = abs(vd - vh)
let in1 = (time ge e1) * (time lt e2)
let in2 = (time ge e2) * (time le th)
let glitch_mv = 1000*vecmax(dev*(time ge (e1 - 10n))*(time lt e2))
let last1 = vecmax(time*in1*(dev ge 1e-4))
let last2 = vecmax(time*in2*(dev ge 1e-4))
let rec1 = (last1 gt 0)*(last1 - e1)
let rec2 = (last2 gt 0)*(last2 - e2)
let recovery_us = 1e6*max(rec1, rec2)
echo "glitch_mv = $&glitch_mv"
echo "recovery_us = $&recovery_us"
let rec1_us = 1e6*rec1
let rec2_us = 1e6*rec2
echo "recovery_phi1_us = $&rec1_us"
echo "recovery_phi2_us = $&rec2_us"
* BIAS FIGURES
* peak to peak of each bias net over a period
let win = (time ge s1)*(time le s2)
let big = 1e3*(1 - win)
let swing_vcp_mv = 1000*(vecmax(bias1*win - big) - vecmin(bias1*win + big))
let swing_vcn_mv = 1000*(vecmax(bias2*win - big) - vecmin(bias2*win + big))
let swing_vbref_mv = 1000*(vecmax(bias3*win - big) - vecmin(bias3*win + big))
let swing_cmfb_mv = 1000*(vecmax(bias4*win - big) - vecmin(bias4*win + big))
let swing_ib_mv = 1000*(vecmax(bias5*win - big) - vecmin(bias5*win + big))
echo "swing_vcp_mv = $&swing_vcp_mv"
echo "swing_vcn_mv = $&swing_vcn_mv"
echo "swing_vbref_mv = $&swing_vbref_mv"
echo "swing_cmfb_mv = $&swing_cmfb_mv"
echo "swing_ib_mv = $&swing_ib_mv"
.endc
.end
