stability: differential and common-mode loop gain of each OTA in its integrator, charge-transfer phase held
* Each of OTA1..3 (tus_ota + tus_cmfb) sits in its integrator's charge-transfer connection (capacitors from
* python/ladder.py, Cu = 48 fF, as ideal capacitors; the integrator switches are tus_tg held on). The loops are
* broken by double injection, voltage and current (R. D. Middlebrook, "Measurement of loop gain in feedback
* systems", 1975), which keeps the DC operating point and holds for any loading at the break:
*     Tv = -v(return side)/v(forward side)   (voltage injected in series at the break)
*     Ti =  i(into return side)/i(into forward side)   (current injected at the break)
*     T  = (Tv Ti - 1)/(Tv + Ti + 2)
* Both injections run in one AC analysis on separate copies of the same circuit: four copies for each OTA
* (differential voltage, differential current, common-mode voltage, common-mode current).
* Differential break: in series with both OTA inputs (forward side: the OTA gates; return side: the
* virtual-ground nodes of the capacitor network). Common-mode break: between tus_cmfb's cmfb node (return)
* and the OTA's cmfb gate (forward).
* DC only paths (1e15 H, open at every analysed frequency): each virtual ground to the output it integrates
* onto, and the cmfb gate to vbref + (outp+outn)/2 - vcm, which is the level the switched-capacitor CMFB
* reaches in steady state (capacitors carry no DC).

.param cu = 48f
.param lbig = 1e15

* One OTA with its CMFB in an integrator, charge-transfer phase held.
*   xp xn: virtual-ground nodes (return side of the differential break), yp yn: OTA inputs (forward side)
*   cx: tus_cmfb's cmfb node (return side of the CM break), cy: the OTA's cmfb gate (forward side)
*   ph1 = 1: phi1 held high (tus_cmfb's Cs on vcm / vbref); ph1 = 0: phi2 held high (Cs on the outputs)
*   cf: integrating capacitor; cv1, cv2: branch capacitors from the virtual ground to low-impedance sources
.subckt stb_int xp xn yp yn cx cy outp outn avdd vcm cf=1p cv1=1p cv2=1p ph1=1
xota yp yn outp outn cy vbref trp trn ib avdd 0 tus_ota
* tus_bias sinks the corner's own bias current out of ib; its other outputs into consumer-like diodes
xbias ib ibx2 ibx3 ibxd avdd 0 tus_bias
xl2 ibx2 ibx2 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xl3 ibx3 ibx3 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xld ibxd ibxd avdd avdd sg13_hv_pmos w=1u l=20u ng=1 m=1
xcm outp outn vcm vbref cx phi1 phi1b phi2 phi2b avdd 0 tus_cmfb
vph1 phi1 0 {ph1*vdd}
vph1b phi1b 0 {(1-ph1)*vdd}
vph2 phi2 0 {(1-ph1)*vdd}
vph2b phi2b 0 {ph1*vdd}
* integrating capacitors: V(outp)-V(outn) = +A (inp - inn), so inp's virtual ground integrates onto outn
cfp xp outn {cf}
cfn xn outp {cf}
* branch capacitors, both plates switched (stray-insensitive), switches closed; sources at AC ground (vcm)
xs1p xp a1p avdd 0 avdd 0 tus_tg
c1p a1p b1p {cv1}
xs2p b1p vcm avdd 0 avdd 0 tus_tg
xs3p xp a2p avdd 0 avdd 0 tus_tg
c2p a2p b2p {cv2}
xs4p b2p vcm avdd 0 avdd 0 tus_tg
xs1n xn a1n avdd 0 avdd 0 tus_tg
c1n a1n b1n {cv1}
xs2n b1n vcm avdd 0 avdd 0 tus_tg
xs3n xn a2n avdd 0 avdd 0 tus_tg
c2n a2n b2n {cv2}
xs4n b2n vcm avdd 0 avdd 0 tus_tg
* DC only: each virtual ground follows the output it integrates onto (unity DC feedback, as the switched
* capacitors give in operation); cmfb gate at the SC CMFB's steady-state level
lxp xp outn {lbig}
lxn xn outp {lbig}
ecm es 0 vol='v(vbref) + 0.5*(v(outp)+v(outn)) - v(vcm)'
lcm es cy {lbig}
.ends

vdd avdd 0 {vdd}
vcm vcm 0 1.5

* OTA1 (INT1, transfers in phi1): C_int = 176 Cu, branch caps 30 Cu and 23 Cu; the delay-free damping cap
* 20 Cu is in parallel with C_int in phi1, through two switches per side.
xa1 xpa1 xna1 ypa1 yna1 cxa1 cya1 opa1 ona1 avdd vcm stb_int cf={176*cu} cv1={30*cu} cv2={23*cu} ph1=1
xb1 xpb1 xnb1 ypb1 ynb1 cxb1 cyb1 opb1 onb1 avdd vcm stb_int cf={176*cu} cv1={30*cu} cv2={23*cu} ph1=1
xc1 xpc1 xnc1 ypc1 ync1 cxc1 cyc1 opc1 onc1 avdd vcm stb_int cf={176*cu} cv1={30*cu} cv2={23*cu} ph1=1
xd1 xpd1 xnd1 ypd1 ynd1 cxd1 cyd1 opd1 ond1 avdd vcm stb_int cf={176*cu} cv1={30*cu} cv2={23*cu} ph1=1
xda1p xpa1 dap1 avdd 0 avdd 0 tus_tg
cda1p dap1 dbp1 {20*cu}
xdb1p dbp1 ona1 avdd 0 avdd 0 tus_tg
xda1n xna1 dan1 avdd 0 avdd 0 tus_tg
cda1n dan1 dbn1 {20*cu}
xdb1n dbn1 opa1 avdd 0 avdd 0 tus_tg
xdc1p xpb1 dcp1 avdd 0 avdd 0 tus_tg
cdb1p dcp1 ddp1 {20*cu}
xdd1p ddp1 onb1 avdd 0 avdd 0 tus_tg
xdc1n xnb1 dcn1 avdd 0 avdd 0 tus_tg
cdb1n dcn1 ddn1 {20*cu}
xdd1n ddn1 opb1 avdd 0 avdd 0 tus_tg
xde1p xpc1 dep1 avdd 0 avdd 0 tus_tg
cdc1p dep1 dfp1 {20*cu}
xdf1p dfp1 onc1 avdd 0 avdd 0 tus_tg
xde1n xnc1 den1 avdd 0 avdd 0 tus_tg
cdc1n den1 dfn1 {20*cu}
xdf1n dfn1 opc1 avdd 0 avdd 0 tus_tg
xdg1p xpd1 dgp1 avdd 0 avdd 0 tus_tg
cdd1p dgp1 dhp1 {20*cu}
xdh1p dhp1 ond1 avdd 0 avdd 0 tus_tg
xdg1n xnd1 dgn1 avdd 0 avdd 0 tus_tg
cdd1n dgn1 dhn1 {20*cu}
xdh1n dhn1 opd1 avdd 0 avdd 0 tus_tg

* OTA2 (INT2, transfers in phi2): C_int = 143 Cu, branch caps 16 Cu and 12 Cu; phi2 held high.
xa2 xpa2 xna2 ypa2 yna2 cxa2 cya2 opa2 ona2 avdd vcm stb_int cf={143*cu} cv1={16*cu} cv2={12*cu} ph1=0
xb2 xpb2 xnb2 ypb2 ynb2 cxb2 cyb2 opb2 onb2 avdd vcm stb_int cf={143*cu} cv1={16*cu} cv2={12*cu} ph1=0
xc2 xpc2 xnc2 ypc2 ync2 cxc2 cyc2 opc2 onc2 avdd vcm stb_int cf={143*cu} cv1={16*cu} cv2={12*cu} ph1=0
xd2 xpd2 xnd2 ypd2 ynd2 cxd2 cyd2 opd2 ond2 avdd vcm stb_int cf={143*cu} cv1={16*cu} cv2={12*cu} ph1=0

* OTA3 (INT3, transfers in phi1): C_int = 133 Cu, branch caps 23 Cu and 15 Cu; output load 5 pF (the
* bench's) plus 0.1 pF (comparator) per side.
xa3 xpa3 xna3 ypa3 yna3 cxa3 cya3 opa3 ona3 avdd vcm stb_int cf={133*cu} cv1={23*cu} cv2={15*cu} ph1=1
xb3 xpb3 xnb3 ypb3 ynb3 cxb3 cyb3 opb3 onb3 avdd vcm stb_int cf={133*cu} cv1={23*cu} cv2={15*cu} ph1=1
xc3 xpc3 xnc3 ypc3 ync3 cxc3 cyc3 opc3 onc3 avdd vcm stb_int cf={133*cu} cv1={23*cu} cv2={15*cu} ph1=1
xd3 xpd3 xnd3 ypd3 ynd3 cxd3 cyd3 opd3 ond3 avdd vcm stb_int cf={133*cu} cv1={23*cu} cv2={15*cu} ph1=1
cla3p opa3 0 5.1p
cla3n ona3 0 5.1p
clb3p opb3 0 5.1p
clb3n onb3 0 5.1p
clc3p opc3 0 5.1p
clc3n onc3 0 5.1p
cld3p opd3 0 5.1p
cld3n ond3 0 5.1p

* Probes. Copy a: differential voltage injection; b: differential current injection; c: common-mode voltage
* injection; d: common-mode current injection. Every probe source is 0 V at DC.
vzpa1 ypa1 xpa1 dc 0 ac 0.5
vzna1 yna1 xna1 dc 0 ac 0.5 180
vzca1 cya1 cxa1 dc 0
vzpb1 ypb1 xpb1 dc 0
vznb1 ynb1 xnb1 dc 0
vzcb1 cyb1 cxb1 dc 0
izpb1 0 xpb1 dc 0 ac 0.5
iznb1 0 xnb1 dc 0 ac 0.5 180
vzpc1 ypc1 xpc1 dc 0
vznc1 ync1 xnc1 dc 0
vzcc1 cyc1 cxc1 dc 0 ac 1
vzpd1 ypd1 xpd1 dc 0
vznd1 ynd1 xnd1 dc 0
vzcd1 cyd1 cxd1 dc 0
izcd1 0 cxd1 dc 0 ac 1

vzpa2 ypa2 xpa2 dc 0 ac 0.5
vzna2 yna2 xna2 dc 0 ac 0.5 180
vzca2 cya2 cxa2 dc 0
vzpb2 ypb2 xpb2 dc 0
vznb2 ynb2 xnb2 dc 0
vzcb2 cyb2 cxb2 dc 0
izpb2 0 xpb2 dc 0 ac 0.5
iznb2 0 xnb2 dc 0 ac 0.5 180
vzpc2 ypc2 xpc2 dc 0
vznc2 ync2 xnc2 dc 0
vzcc2 cyc2 cxc2 dc 0 ac 1
vzpd2 ypd2 xpd2 dc 0
vznd2 ynd2 xnd2 dc 0
vzcd2 cyd2 cxd2 dc 0
izcd2 0 cxd2 dc 0 ac 1

vzpa3 ypa3 xpa3 dc 0 ac 0.5
vzna3 yna3 xna3 dc 0 ac 0.5 180
vzca3 cya3 cxa3 dc 0
vzpb3 ypb3 xpb3 dc 0
vznb3 ynb3 xnb3 dc 0
vzcb3 cyb3 cxb3 dc 0
izpb3 0 xpb3 dc 0 ac 0.5
iznb3 0 xnb3 dc 0 ac 0.5 180
vzpc3 ypc3 xpc3 dc 0
vznc3 ync3 xnc3 dc 0
vzcc3 cyc3 cxc3 dc 0 ac 1
vzpd3 ypd3 xpd3 dc 0
vznd3 ynd3 xnd3 dc 0
vzcd3 cyd3 cxd3 dc 0
izcd3 0 cxd3 dc 0 ac 1

.options method=gear reltol=1e-4

.control
save v(xpa1) v(xna1) v(ypa1) v(yna1) v(opa1) v(ona1) i(vzpb1) i(vznb1) v(cxc1) v(cyc1) i(vzcd1)
save v(xpa2) v(xna2) v(ypa2) v(yna2) v(opa2) v(ona2) i(vzpb2) i(vznb2) v(cxc2) v(cyc2) i(vzcd2)
save v(xpa3) v(xna3) v(ypa3) v(yna3) v(opa3) v(ona3) i(vzpb3) i(vznb3) v(cxc3) v(cyc3) i(vzcd3)
ac dec 20 1 1g
let k = 1
while k <= 3
  * a measure that fails leaves its vector undefined, and the deck stops with an error instead of printing
  * the previous OTA's figure
  unlet a0_db ugf_dm_hz ph_at_ugf_dm_deg ugf_cm_hz ph_at_ugf_cm_deg t0_dm_db t0_cm_db
  if k = 1
    let tv = -(v(xpa1)-v(xna1))/(v(ypa1)-v(yna1))
    let iy = -(i(vzpb1)-i(vznb1))
    let ad = (v(opa1)-v(ona1))/(v(ypa1)-v(yna1))
    let tvc = -v(cxc1)/v(cyc1)
    let iyc = -i(vzcd1)
  end
  if k = 2
    let tv = -(v(xpa2)-v(xna2))/(v(ypa2)-v(yna2))
    let iy = -(i(vzpb2)-i(vznb2))
    let ad = (v(opa2)-v(ona2))/(v(ypa2)-v(yna2))
    let tvc = -v(cxc2)/v(cyc2)
    let iyc = -i(vzcd2)
  end
  if k = 3
    let tv = -(v(xpa3)-v(xna3))/(v(ypa3)-v(yna3))
    let iy = -(i(vzpb3)-i(vznb3))
    let ad = (v(opa3)-v(ona3))/(v(ypa3)-v(yna3))
    let tvc = -v(cxc3)/v(cyc3)
    let iyc = -i(vzcd3)
  end
  * differential loop: the injected differential current is 1 A, split into the return side (1 - iy) and
  * the OTA inputs (iy)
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
