shunt_op: trim DAC on OTA1 at codes 31 and 32 by .op, without and with a 1 GOhm shunt on every node
vdd avdd 0 {vdd}
vref vcm 0 1.5

* OTA1 AND TRIM DAC
xbias ib1 ib2 ib3 ibd avdd 0 tus_bias
xl2 ib2 ib2 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xl3 ib3 ib3 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xota outn outp outp outn cmfb vbref trp trn ib1 avdd 0 tus_ota
* DAC currents read by 0 V sources
xdac t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 dp dn vcm ibd avdd 0 tus_trimdac
vip dp trp 0
vin dn trn 0
* DC common-mode servo in place of the switched-capacitor CMFB
rcp outp ocm 100meg
rcn outn ocm 100meg
ecm cmfb 0 vol='v(vbref) + 10*(v(ocm) - 1.5)'

* CODE
* bits and complements at avdd levels; code 31 first
vt5 t5 0 0
vb5 tb5 0 {vdd}
vt4 t4 0 {vdd}
vb4 tb4 0 0
vt3 t3 0 {vdd}
vb3 tb3 0 0
vt2 t2 0 {vdd}
vb2 tb2 0 0
vt1 t1 0 {vdd}
vb1 tb1 0 0
vt0 t0 0 {vdd}
vb0 tb0 0 0

* SHUNT
* Not a sign-off bench: rsh = 1e9 puts back the former global shunt, 1e30 leaves it out.
.param rsh=1e30
.options rshunt={rsh}
.control
* Vectors live in each analysis's plot, so results are carried in variables.
op
let vhi = v(avdd)
set hi = "$&vhi"
alter vt5 dc = 0
alter vb5 dc = $hi
alter vt4 dc = $hi
alter vb4 dc = 0
alter vt3 dc = $hi
alter vb3 dc = 0
alter vt2 dc = $hi
alter vb2 dc = 0
alter vt1 dc = $hi
alter vb1 dc = 0
alter vt0 dc = $hi
alter vb0 dc = 0
op
let out = 2.4167e3*(v(outp) - v(outn))
let idac = 1e9*(i(vip) - i(vin))
let isum = 1e9*(i(vip) + i(vin))
set out31 = "$&out"
set idac31 = "$&idac"
set isum31 = "$&isum"
let vr = v(xdac.vr)
let u0 = v(xdac.u0)
let ftrp = v(trp)
let ftrn = v(trn)
echo "code 31: output $out31 mV, dac $idac31 nA (sum $isum31 nA), vr $&vr V, u0 $&u0 V, folding nodes $&ftrp $&ftrn V"
alter vt5 dc = $hi
alter vb5 dc = 0
alter vt4 dc = 0
alter vb4 dc = $hi
alter vt3 dc = 0
alter vb3 dc = $hi
alter vt2 dc = 0
alter vb2 dc = $hi
alter vt1 dc = 0
alter vb1 dc = $hi
alter vt0 dc = 0
alter vb0 dc = $hi
op
let out = 2.4167e3*(v(outp) - v(outn))
let idac = 1e9*(i(vip) - i(vin))
let isum = 1e9*(i(vip) + i(vin))
let step = out - $out31
echo "code 32: output $&out mV, dac $&idac nA (sum $&isum nA)"
echo "step_31_32_mv = $&step"
.endc
.end
