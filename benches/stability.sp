stability: differential and common-mode loop gain of each OTA in a copy of its integrator, charge-transfer phase held
* 1e15 H: open at every analysed frequency, a DC path only
.param lbig = 1e15
* wire loads per unit cap_cmim, as the filter's estimates
.param wl_bot=1.2f wl_top=0.5f

* OTA AND BIAS
* unused bias outputs into consumer-like diodes; ibd feeds OTA1's trim DAC, else a diode
* cmfb gate at DC: vbref + (outp+outn)/2 - vcm, the level the switched-capacitor CMFB settles to
.subckt stb_ota hp hn outp outn cy vbref trp trn ibd vcm avdd
xota hn hp outp outn cy vbref trp trn ib avdd 0 tus_ota
xbias ib ibx2 ibx3 ibd avdd 0 tus_bias
xl2 ibx2 ibx2 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xl3 ibx3 ibx3 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
ecm es 0 vol='v(vbref) + 0.5*(v(outp)+v(outn)) - v(vcm)'
lcm es cy {lbig}
.ends

* INT1 AS BUILT, CHARGE TRANSFER IN PHI1
* up un: the hold mux's output, i2p i2n: INT2's held output, both at vcm (AC ground)
.subckt stb_int1 gp gn hp hn cx cy outp outn up un i2p i2n vcm phi1 phi1b phi2 phi2b avdd
xo hp hn outp outn cy vbref trp trn ibd vcm avdd stb_ota
xcmfb outp outn vcm vbref cx phi1 phi1b phi2 phi2b avdd 0 tus_cmfb
* trim DAC on the folding nodes at mid-scale code 32
xdac avdd 0 0 0 0 0 0 avdd avdd avdd avdd avdd trp trn vcm ibd avdd 0 tus_trimdac
XC1_intp gp outp cap_cmim w=5.6u l=5.6u m=137
XC1_intn gn outn cap_cmim w=5.6u l=5.6u m=137
xs1p un a1p phi1 phi1b avdd 0 tus_tg
xs2p vcm a1p phi2 phi2b avdd 0 tus_tg
XC1_inp rp a1p cap_cmim w=5.6u l=5.6u m=24
xs1n up a1n phi1 phi1b avdd 0 tus_tg
xs2n vcm a1n phi2 phi2b avdd 0 tus_tg
XC1_inn rn a1n cap_cmim w=5.6u l=5.6u m=24
* damping, delay-free: in parallel with C_int in phi1
xs3p outp a2p phi1 phi1b avdd 0 tus_tg
xs4p vcm a2p phi2 phi2b avdd 0 tus_tg
XC1_dampp rp a2p cap_cmim w=5.6u l=5.6u m=16
xs3n outn a2n phi1 phi1b avdd 0 tus_tg
xs4n vcm a2n phi2 phi2b avdd 0 tus_tg
XC1_dampn rn a2n cap_cmim w=5.6u l=5.6u m=16
xs5p i2p a3p phi1 phi1b avdd 0 tus_tg
xs6p vcm a3p phi2 phi2b avdd 0 tus_tg
XC1_i2p rp a3p cap_cmim w=5.6u l=5.6u m=18
xs5n i2n a3n phi1 phi1b avdd 0 tus_tg
xs6n vcm a3n phi2 phi2b avdd 0 tus_tg
XC1_i2n rn a3n cap_cmim w=5.6u l=5.6u m=18
xs7p rp gp phi1 phi1b avdd 0 tus_tg
xs8p rp vcm phi2 phi2b avdd 0 tus_tg
xs7n rn gn phi1 phi1b avdd 0 tus_tg
xs8n rn vcm phi2 phi2b avdd 0 tus_tg
* wire loads
cwgp gp 0 {15f + 137*wl_top}
cwgn gn 0 {15f + 137*wl_top}
cwrp rp 0 {10f + (24+16+18)*wl_top}
cwrn rn 0 {10f + (24+16+18)*wl_top}
cwa1p a1p 0 {5f + 24*wl_bot}
cwa1n a1n 0 {5f + 24*wl_bot}
cwa2p a2p 0 {5f + 16*wl_bot}
cwa2n a2n 0 {5f + 16*wl_bot}
cwa3p a3p 0 {5f + 18*wl_bot}
cwa3n a3n 0 {5f + 18*wl_bot}
cwop outp 0 {30f + 137*wl_bot}
cwon outn 0 {30f + 137*wl_bot}
cwtp trp 0 20f
cwtn trn 0 20f
* DC only: virtual ground to the output it integrates onto
lgp gp outp {lbig}
lgn gn outn {lbig}
.ends

* INT2 AS BUILT, CHARGE TRANSFER IN PHI2
* its CMFB runs on the swapped phases
* v1p v1n: INT1's output, v3p v3n: INT3's held output, both at vcm (AC ground)
.subckt stb_int2 gp gn hp hn cx cy outp outn v1p v1n v3p v3n vcm phi1 phi1b phi2 phi2b avdd
xo hp hn outp outn cy vbref trp trn ibd vcm avdd stb_ota
xld ibd ibd avdd avdd sg13_hv_pmos w=1u l=20u ng=1 m=1
xcmfb outp outn vcm vbref cx phi2 phi2b phi1 phi1b avdd 0 tus_cmfb
XC2_intp gp outp cap_cmim w=5.6u l=5.6u m=141
XC2_intn gn outn cap_cmim w=5.6u l=5.6u m=141
xs1p v1n a1p phi2 phi2b avdd 0 tus_tg
xs2p vcm a1p phi1 phi1b avdd 0 tus_tg
XC2_v1p rp a1p cap_cmim w=5.6u l=5.6u m=16
xs1n v1p a1n phi2 phi2b avdd 0 tus_tg
xs2n vcm a1n phi1 phi1b avdd 0 tus_tg
XC2_v1n rn a1n cap_cmim w=5.6u l=5.6u m=16
xs3p v3p a2p phi2 phi2b avdd 0 tus_tg
xs4p vcm a2p phi1 phi1b avdd 0 tus_tg
XC2_v3p rp a2p cap_cmim w=5.6u l=5.6u m=12
xs3n v3n a2n phi2 phi2b avdd 0 tus_tg
xs4n vcm a2n phi1 phi1b avdd 0 tus_tg
XC2_v3n rn a2n cap_cmim w=5.6u l=5.6u m=12
xs7p rp gp phi2 phi2b avdd 0 tus_tg
xs8p rp vcm phi1 phi1b avdd 0 tus_tg
xs7n rn gn phi2 phi2b avdd 0 tus_tg
xs8n rn vcm phi1 phi1b avdd 0 tus_tg
* wire loads
cwgp gp 0 {15f + 141*wl_top}
cwgn gn 0 {15f + 141*wl_top}
cwrp rp 0 {10f + (16+12)*wl_top}
cwrn rn 0 {10f + (16+12)*wl_top}
cwa1p a1p 0 {5f + 16*wl_bot}
cwa1n a1n 0 {5f + 16*wl_bot}
cwa2p a2p 0 {5f + 12*wl_bot}
cwa2n a2n 0 {5f + 12*wl_bot}
cwop outp 0 {40f + 141*wl_bot}
cwon outn 0 {40f + 141*wl_bot}
lgp gp outp {lbig}
lgn gn outn {lbig}
.ends

* INT3 AS BUILT, CHARGE TRANSFER IN PHI1
* i2p i2n: INT2's held output, at vcm (AC ground)
.subckt stb_int3 gp gn hp hn cx cy outp outn i2p i2n vcm phi1 phi1b phi2 phi2b avdd
xo hp hn outp outn cy vbref trp trn ibd vcm avdd stb_ota
xld ibd ibd avdd avdd sg13_hv_pmos w=1u l=20u ng=1 m=1
xcmfb outp outn vcm vbref cx phi1 phi1b phi2 phi2b avdd 0 tus_cmfb
XC3_intp gp outp cap_cmim w=5.6u l=5.6u m=102
XC3_intn gn outn cap_cmim w=5.6u l=5.6u m=102
xs1p i2n a1p phi1 phi1b avdd 0 tus_tg
xs2p vcm a1p phi2 phi2b avdd 0 tus_tg
XC3_i2p rp a1p cap_cmim w=5.6u l=5.6u m=18
xs1n i2p a1n phi1 phi1b avdd 0 tus_tg
xs2n vcm a1n phi2 phi2b avdd 0 tus_tg
XC3_i2n rn a1n cap_cmim w=5.6u l=5.6u m=18
* damping, delayed: on vcm in phi1, its output switches open
xs3p outn a2p phi2 phi2b avdd 0 tus_tg
xs4p vcm a2p phi1 phi1b avdd 0 tus_tg
XC3_dampp rp a2p cap_cmim w=5.6u l=5.6u m=12
xs3n outp a2n phi2 phi2b avdd 0 tus_tg
xs4n vcm a2n phi1 phi1b avdd 0 tus_tg
XC3_dampn rn a2n cap_cmim w=5.6u l=5.6u m=12
xs7p rp gp phi1 phi1b avdd 0 tus_tg
xs8p rp vcm phi2 phi2b avdd 0 tus_tg
xs7n rn gn phi1 phi1b avdd 0 tus_tg
xs8n rn vcm phi2 phi2b avdd 0 tus_tg
* wire loads, the bench's 5 pF and the comparator (its clock low, swap low) on the output
cwgp gp 0 {15f + 102*wl_top}
cwgn gn 0 {15f + 102*wl_top}
cwrp rp 0 {10f + (18+12)*wl_top}
cwrn rn 0 {10f + (18+12)*wl_top}
cwa1p a1p 0 {5f + 18*wl_bot}
cwa1n a1n 0 {5f + 18*wl_bot}
cwa2p a2p 0 {5f + 12*wl_bot}
cwa2n a2n 0 {5f + 12*wl_bot}
cwop outp 0 {40f + 102*wl_bot + 20f}
cwon outn 0 {40f + 102*wl_bot + 20f}
clp outp 0 5p
cln outn 0 5p
xcmp outp outn 0 avdd 0 q avdd 0 tus_comp
lgp gp outp {lbig}
lgn gn outn {lbig}
.ends

* SUPPLIES AND HELD PHASES
vdd avdd 0 {vdd}
vcm vcm 0 1.5
von hi 0 {vdd}
voff lo 0 0

* OTA1 IN INT1
xa1 gpa1 gna1 hpa1 hna1 cxa1 cya1 opa1 ona1 vcm vcm vcm vcm vcm hi lo lo hi avdd stb_int1
xb1 gpb1 gnb1 hpb1 hnb1 cxb1 cyb1 opb1 onb1 vcm vcm vcm vcm vcm hi lo lo hi avdd stb_int1
xc1 gpc1 gnc1 hpc1 hnc1 cxc1 cyc1 opc1 onc1 vcm vcm vcm vcm vcm hi lo lo hi avdd stb_int1
xd1 gpd1 gnd1 hpd1 hnd1 cxd1 cyd1 opd1 ond1 vcm vcm vcm vcm vcm hi lo lo hi avdd stb_int1

* OTA2 IN INT2
xa2 gpa2 gna2 hpa2 hna2 cxa2 cya2 opa2 ona2 vcm vcm vcm vcm vcm lo hi hi lo avdd stb_int2
xb2 gpb2 gnb2 hpb2 hnb2 cxb2 cyb2 opb2 onb2 vcm vcm vcm vcm vcm lo hi hi lo avdd stb_int2
xc2 gpc2 gnc2 hpc2 hnc2 cxc2 cyc2 opc2 onc2 vcm vcm vcm vcm vcm lo hi hi lo avdd stb_int2
xd2 gpd2 gnd2 hpd2 hnd2 cxd2 cyd2 opd2 ond2 vcm vcm vcm vcm vcm lo hi hi lo avdd stb_int2

* OTA3 IN INT3
xa3 gpa3 gna3 hpa3 hna3 cxa3 cya3 opa3 ona3 vcm vcm vcm hi lo lo hi avdd stb_int3
xb3 gpb3 gnb3 hpb3 hnb3 cxb3 cyb3 opb3 onb3 vcm vcm vcm hi lo lo hi avdd stb_int3
xc3 gpc3 gnc3 hpc3 hnc3 cxc3 cyc3 opc3 onc3 vcm vcm vcm hi lo lo hi avdd stb_int3
xd3 gpd3 gnd3 hpd3 hnd3 cxd3 cyd3 opd3 ond3 vcm vcm vcm hi lo lo hi avdd stb_int3

* PROBES
* Double injection (R. D. Middlebrook, "Measurement of loop gain in feedback systems", 1975), one copy
* each: a differential voltage, b differential current, c common-mode voltage, d common-mode current.
* Differential break: OTA gates hp hn (forward) from the virtual grounds gp gn (return); common-mode
* break: the OTA's cmfb gate cy (forward) from tus_cmfb's cmfb node cx (return). 0 V at DC.
vzpa1 hpa1 gpa1 dc 0 ac 0.5
vzna1 hna1 gna1 dc 0 ac 0.5 180
vzca1 cya1 cxa1 dc 0
vzpb1 hpb1 gpb1 dc 0
vznb1 hnb1 gnb1 dc 0
vzcb1 cyb1 cxb1 dc 0
izpb1 0 gpb1 dc 0 ac 0.5
iznb1 0 gnb1 dc 0 ac 0.5 180
vzpc1 hpc1 gpc1 dc 0
vznc1 hnc1 gnc1 dc 0
vzcc1 cyc1 cxc1 dc 0 ac 1
vzpd1 hpd1 gpd1 dc 0
vznd1 hnd1 gnd1 dc 0
vzcd1 cyd1 cxd1 dc 0
izcd1 0 cxd1 dc 0 ac 1

vzpa2 hpa2 gpa2 dc 0 ac 0.5
vzna2 hna2 gna2 dc 0 ac 0.5 180
vzca2 cya2 cxa2 dc 0
vzpb2 hpb2 gpb2 dc 0
vznb2 hnb2 gnb2 dc 0
vzcb2 cyb2 cxb2 dc 0
izpb2 0 gpb2 dc 0 ac 0.5
iznb2 0 gnb2 dc 0 ac 0.5 180
vzpc2 hpc2 gpc2 dc 0
vznc2 hnc2 gnc2 dc 0
vzcc2 cyc2 cxc2 dc 0 ac 1
vzpd2 hpd2 gpd2 dc 0
vznd2 hnd2 gnd2 dc 0
vzcd2 cyd2 cxd2 dc 0
izcd2 0 cxd2 dc 0 ac 1

vzpa3 hpa3 gpa3 dc 0 ac 0.5
vzna3 hna3 gna3 dc 0 ac 0.5 180
vzca3 cya3 cxa3 dc 0
vzpb3 hpb3 gpb3 dc 0
vznb3 hnb3 gnb3 dc 0
vzcb3 cyb3 cxb3 dc 0
izpb3 0 gpb3 dc 0 ac 0.5
iznb3 0 gnb3 dc 0 ac 0.5 180
vzpc3 hpc3 gpc3 dc 0
vznc3 hnc3 gnc3 dc 0
vzcc3 cyc3 cxc3 dc 0 ac 1
vzpd3 hpd3 gpd3 dc 0
vznd3 hnd3 gnd3 dc 0
vzcd3 cyd3 cxd3 dc 0
izcd3 0 cxd3 dc 0 ac 1
.options method=gear reltol=1e-4

.control
save v(gpa1) v(gna1) v(hpa1) v(hna1) v(opa1) v(ona1) i(vzpb1) i(vznb1) v(cxc1) v(cyc1) i(vzcd1)
save v(gpa2) v(gna2) v(hpa2) v(hna2) v(opa2) v(ona2) i(vzpb2) i(vznb2) v(cxc2) v(cyc2) i(vzcd2)
save v(gpa3) v(gna3) v(hpa3) v(hna3) v(opa3) v(ona3) i(vzpb3) i(vznb3) v(cxc3) v(cyc3) i(vzcd3)
ac dec 20 1 1g
let k = 1
while k <= 3
  * a measure that fails leaves its vector undefined, and the deck stops with an error instead of printing
  * the previous OTA's figure
  unlet a0_db ugf_dm_hz ph_at_ugf_dm_deg ugf_cm_hz ph_at_ugf_cm_deg t0_dm_db t0_cm_db
  if k = 1
    let tv = -(v(gpa1)-v(gna1))/(v(hpa1)-v(hna1))
    let iy = -(i(vzpb1)-i(vznb1))
    let ad = (v(opa1)-v(ona1))/(v(hna1)-v(hpa1))
    let tvc = -v(cxc1)/v(cyc1)
    let iyc = -i(vzcd1)
  end
  if k = 2
    let tv = -(v(gpa2)-v(gna2))/(v(hpa2)-v(hna2))
    let iy = -(i(vzpb2)-i(vznb2))
    let ad = (v(opa2)-v(ona2))/(v(hna2)-v(hpa2))
    let tvc = -v(cxc2)/v(cyc2)
    let iyc = -i(vzcd2)
  end
  if k = 3
    let tv = -(v(gpa3)-v(gna3))/(v(hpa3)-v(hna3))
    let iy = -(i(vzpb3)-i(vznb3))
    let ad = (v(opa3)-v(ona3))/(v(hna3)-v(hpa3))
    let tvc = -v(cxc3)/v(cyc3)
    let iyc = -i(vzcd3)
  end
  * Tv = -v(return)/v(forward), Ti = i(return)/i(forward), T = (Tv Ti - 1)/(Tv + Ti + 2)
  * the injected 1 A splits into the return side (1 - iy) and the OTA inputs (iy)
  let ti = (1 - iy)/iy
  let tdm = (tv*ti - 1)/(tv + ti + 2)
  echo "ota = $&k"
  let tdm_db = db(tdm)
  let tdm_ph = 180/pi*cph(tdm)
  let tic = (1 - iyc)/iyc
  let tcm = (tvc*tic - 1)/(tvc + tic + 2)
  let tcm_db = db(tcm)
  let tcm_ph = 180/pi*cph(tcm)
  let ad_db = db(ad)
  * a0_db: the OTA's differential gain from its inputs to its outputs at 1 Hz, in the integrator's load
  meas ac a0_db find ad_db at=1
  * ugf_dm_hz: first frequency at which the differential loop gain falls through 0 dB
  meas ac ugf_dm_hz when tdm_db=0 fall=1
  * pm_dm_deg: 180 deg plus the differential loop gain's phase at that frequency (its phase is 0 at 1 Hz)
  meas ac ph_at_ugf_dm_deg find tdm_ph when tdm_db=0 fall=1
  * ugf_cm_hz and pm_cm_deg: the same for the common-mode loop through tus_cmfb's capacitors
  meas ac ugf_cm_hz when tcm_db=0 fall=1
  meas ac ph_at_ugf_cm_deg find tcm_ph when tcm_db=0 fall=1
  * t0_dm_db: differential loop gain at 1 Hz (A0 times the feedback factor)
  meas ac t0_dm_db find tdm_db at=1
  meas ac t0_cm_db find tcm_db at=1
  * the loop gain is positive real at 1 Hz: remove whole turns of the unwrapped phase only
  let wrap = 360*floor((tdm_ph[0] + 180)/360)
  let wrapc = 360*floor((tcm_ph[0] + 180)/360)
  let pm_dm = 180 + ph_at_ugf_dm_deg - wrap
  let pm_cm = 180 + ph_at_ugf_cm_deg - wrapc
  echo "pm_dm_deg = $&pm_dm"
  echo "pm_cm_deg = $&pm_cm"
  let k = k + 1
end
.endc
.end
