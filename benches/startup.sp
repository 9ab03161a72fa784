startup: tus_bias from a supply ramp with every node at 0 V, against its intended current
* x2 runs from an operating point steered by .nodeset at the same corner: its ib1 is the intended current (DR9)
.param tramp=20u
.options method=gear reltol=1e-4
vdd avdd 0 pwl(0 0 {tramp} {vdd})
vidd avdd avddc 0
x1 ib1 ib2 ib3 ibd avddc 0 tus_bias
* LOADS, AS THE CONSUMERS' DIODES
vm1 l1 ib1 0
xl1 l1 l1 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
vm2 l2 ib2 0
xl2 l2 l2 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
vm3 l3 ib3 0
xl3 l3 l3 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
vmd ld ibd 0
xld ld ld avdd avdd sg13_hv_pmos w=1u l=20u ng=1 m=1

vdd2 avdd2 0 {vdd}
x2 rb1 rb2 rb3 rbd avdd2 0 tus_bias
vr1 lr1 rb1 0
xlr1 lr1 lr1 avdd2 avdd2 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlr2 rb2 rb2 avdd2 avdd2 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlr3 rb3 rb3 avdd2 avdd2 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlrd rbd rbd avdd2 avdd2 sg13_hv_pmos w=1u l=20u ng=1 m=1
* no uic: x2 preset by .ic stopped on x2.st at t = 0.2 ns at ss, 3.0 V, -40 C, res bcs
.nodeset v(x2.vp)={vdd-1.1} v(x2.vn)=0.8 v(x2.vnc)=1.7 v(x2.ns)={vdd-0.08}
.nodeset v(rb1)={vdd-1} v(lr1)={vdd-1} v(rb2)={vdd-1} v(rb3)={vdd-1} v(rbd)={vdd-1.3}

.save i(vm1) i(vm2) i(vm3) i(vmd) i(vidd) i(vr1) v(avdd)
.control
tran 20n 200u
* ib1 after the ramp: mean over the last 40 us (the ramp ends at 20 us)
meas tran ib1_after avg i(vm1) from=160u to=200u
meas tran ib2_after avg i(vm2) from=160u to=200u
meas tran ib3_after avg i(vm3) from=160u to=200u
meas tran ibd_after avg i(vmd) from=160u to=200u
* intended current: x2's ib1 over the same window
meas tran ib_intended avg i(vr1) from=160u to=200u
* the cell's own supply current (the loads' branches excluded), same window
meas tran idd_cell avg i(vidd) from=160u to=200u
let bias_ratio = ib1_after / ib_intended
let ib_intended_ua = ib_intended * 1e6
let ib_after_ua = ib1_after * 1e6
let ib2_after_ua = ib2_after * 1e6
let ib3_after_ua = ib3_after * 1e6
let ibd_after_ua = ibd_after * 1e6
let bias_idd_ua = idd_cell * 1e6
echo "bias_ratio = $&bias_ratio"
echo "ib_intended_ua = $&ib_intended_ua"
echo "ib_after_ua = $&ib_after_ua"
echo "ib2_after_ua = $&ib2_after_ua"
echo "ib3_after_ua = $&ib3_after_ua"
echo "ibd_after_ua = $&ibd_after_ua"
echo "bias_idd_ua = $&bias_idd_ua"
.endc
.end
