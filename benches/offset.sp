offset: the filter's output offset at mid-scale code from each OTA's offset in its own loop
* One operating point. The switched-capacitor CMFB has no DC path to its cmfb node; in its steady
* state no charge moves between Cs and Cc, so cmfb - outcm = vbref - vcm, and a source on each cmfb
* node stands for that (below). The differential offset moves by about 0.4 uV at OTA1 per 100 mV of
* output common mode (the 8-period transient that this deck replaces, tt), so the switches' charge
* injection on the common mode does not reach the figure. The kit's devices are those of that
* transient deck in the same order, so a seed draws the same mismatch (doc/design-notes.md compares
* the two decks sample by sample).

* SUPPLIES AND PHASES
vdd avdd 0 {vdd}
vref vcm 0 1.5
* the phases held as at the start of phi1 (each CMFB then has one set of its switches closed, so
* every node has a DC path)
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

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

* the CMFB's steady state: each OTA's common-mode loop closes through it at DC
ecm1 cm1 0 vol='v(vbr1) + (v(o1p) + v(o1n))/2 - v(vcm)'
ecm2 cm2 0 vol='v(vbr2) + (v(o2p) + v(o2n))/2 - v(vcm)'
ecm3 cm3 0 vol='v(vbr3) + (v(o3p) + v(o3n))/2 - v(vcm)'
* Newton starts from the CMFB gates at 0.85 V (near vbref at every corner): without it, slow_cold
* sample 13 found no operating point (the bias went to nan through gmin and source stepping)
.nodeset v(cm1)=0.85 v(cm2)=0.85 v(cm3)=0.85

.control
op
* gains from an offset at each virtual ground to the filter's output (difference equations)
let g1 = 2.4167
let g2 = 1.1667
let g3 = 1.2500
* each OTA's output in unity feedback is its input-referred offset
let vos1 = v(o1p) - v(o1n)
let vos2 = v(o2p) - v(o2n)
let vos3 = v(o3p) - v(o3n)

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
