offset: the filter's output offset at mid-scale code from each OTA's offset in its own loop
.param fclk=128k tper={1/fclk} tr=15n gap=100n

* SUPPLIES AND PHASES
vdd avdd 0 {vdd}
vref vcm 0 1.5
* the phases and their complements as tus_clkbuf drives them, 85 ns apart, edges through 1 kOhm into 2 pF
vp1 p1s 0 pulse({vdd} 0 {tper/2-gap-tr} {tr} {tr} {tper/2+gap-tr} {tper})
vp1b p1bs 0 pulse(0 {vdd} {tper/2-gap-tr} {tr} {tr} {tper/2+gap-tr} {tper})
vp2 p2s 0 pulse(0 {vdd} {tper/2-tr} {tr} {tr} {tper/2-gap-tr} {tper})
vp2b p2bs 0 pulse({vdd} 0 {tper/2-tr} {tr} {tr} {tper/2-gap-tr} {tper})
rp1 p1s p1 1k
cp1 p1 0 2p
rp1b p1bs p1b 1k
cp1b p1b 0 2p
rp2 p2s p2 1k
cp2 p2 0 2p
rp2b p2bs p2b 1k
cp2b p2b 0 2p

* BIAS, AS IN THE FILTER
xbias ib1 ib2 ib3 ibd avdd 0 tus_bias

* OTA1 WITH THE TRIM DAC AT CODE 32, UNITY FEEDBACK
xota1 o1n o1p o1p o1n cm1 vbr1 trp trn ib1 avdd 0 tus_ota
xcm1 o1p o1n vcm vbr1 cm1 p1 p1b p2 p2b avdd 0 tus_cmfb
xdac t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 trp trn vcm ibd avdd 0 tus_trimdac
vt5 t5 0 {vdd}
vb5 tb5 0 0
vlo tl 0 0
vhi th 0 {vdd}
rt4 t4 tl 1k
rt3 t3 tl 1k
rt2 t2 tl 1k
rt1 t1 tl 1k
rt0 t0 tl 1k
rb4 tb4 th 1k
rb3 tb3 th 1k
rb2 tb2 th 1k
rb1 tb1 th 1k
rb0 tb0 th 1k
* INT2's input branch and INT1's damping branch
xl1p o1p 0 cap_cmim w=5.6u l=5.6u m=36
xl1n o1n 0 cap_cmim w=5.6u l=5.6u m=36

* OTA2, UNITY FEEDBACK, CMFB ON THE OUTPUTS IN PHI1 AS IN INT2
xota2 o2n o2p o2p o2n cm2 vbr2 tp2 tn2 ib2 avdd 0 tus_ota
xcm2 o2p o2n vcm vbr2 cm2 p2 p2b p1 p1b avdd 0 tus_cmfb
* INT1's and INT3's branches from I2
xl2p o2p 0 cap_cmim w=5.6u l=5.6u m=46
xl2n o2n 0 cap_cmim w=5.6u l=5.6u m=46

* OTA3, UNITY FEEDBACK
xota3 o3n o3p o3p o3n cm3 vbr3 tp3 tn3 ib3 avdd 0 tus_ota
xcm3 o3p o3n vcm vbr3 cm3 p1 p1b p2 p2b avdd 0 tus_cmfb
* the bench's 5 pF load and INT2's branch from V3
xl3p o3p 0 cap_cmim w=5.6u l=5.6u m=104
xl3n o3n 0 cap_cmim w=5.6u l=5.6u m=104

* the CMFB gates have no DC path
.ic v(cm1)=0.85 v(cm2)=0.85 v(cm3)=0.85
.options method=gear reltol=1e-4

.control
save v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n)
tran 20n 62.5u 0 50n
* gains from an offset at each virtual ground to the filter's output (difference equations)
let g1 = 2.4167
let g2 = 1.1667
let g3 = 1.2500
* each output read 20 ns before the end of its integrator's charge-transfer phase, periods 6 and 7
let v1 = v(o1p) - v(o1n)
let v2 = v(o2p) - v(o2n)
let v3 = v(o3p) - v(o3n)
meas tran a1 find v1 at=50.645u
meas tran b1 find v1 at=58.457u
meas tran a2 find v2 at=54.551u
meas tran b2 find v2 at=62.364u
meas tran a3 find v3 at=50.645u
meas tran b3 find v3 at=58.457u
let vos1 = (a1 + b1)/2
let vos2 = (a2 + b2)/2
let vos3 = (a3 + b3)/2

* FIGURES
let out_mv = 1e3*(g1*vos1 + g2*vos2 + g3*vos3)
let out_abs_mv = abs(out_mv)
let ota1_mv = 1e3*vos1
let ota2_mv = 1e3*vos2
let ota3_mv = 1e3*vos3
echo "filter_offset_mv = $&out_mv"
echo "filter_offset_abs_mv = $&out_abs_mv"
echo "ota1_vos_mv = $&ota1_mv"
echo "ota2_vos_mv = $&ota2_mv"
echo "ota3_vos_mv = $&ota3_mv"
.endc
.end
