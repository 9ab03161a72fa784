dacloop: the trim DAC's V-to-I loop, 30 mV step on vcm at code 32 (its stability)
.options method=gear reltol=1e-4

* SUPPLY AND STEP
vdd avdd 0 {vdd}
vcm vcm 0 pulse(1.5 1.53 30u 10n 10n 30u 100u)

* BIAS
* the DAC's bias from tus_bias at the same corner; its other outputs into consumer-like diodes
xbias ib1 ib2 ib3 ib avdd 0 tus_bias
xl1 ib1 ib1 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xl2 ib2 ib2 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xl3 ib3 ib3 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1

* DAC AT CODE 32
vop op 0 0.5
von on 0 0.5
vt5 t5 0 {vdd}
vb5 tb5 0 0
vl tl 0 0
vh th 0 {vdd}
x1 t5 tl tl tl tl tl tb5 th th th th th op on vcm ib avdd 0 tus_trimdac
.save v(x1.vr) v(x1.vg)
.control
tran 20n 80u
meas tran vr1 find v(x1.vr) at=29u
meas tran vrmax max v(x1.vr) from=30u to=45u
meas tran vr2 find v(x1.vr) at=59u
meas tran vrmin min v(x1.vr) from=60u to=79u
meas tran vr3 find v(x1.vr) at=79u
* peak to peak over the last 9 us of each level: an oscillation that the overshoot misses
meas tran pmax1 max v(x1.vr) from=50u to=59u
meas tran pmin1 min v(x1.vr) from=50u to=59u
meas tran pmax2 max v(x1.vr) from=70u to=79u
meas tran pmin2 min v(x1.vr) from=70u to=79u
let pp1 = pmax1 - pmin1
let pp2 = pmax2 - pmin2
let settled_pp_uv = 1e6*0.5*(pp1 + pp2 + abs(pp1 - pp2))
let over=(vrmax-vr2)/(vr2-vr1)
let under=(vr3-vrmin)/(vr2-vr3)
echo "overshoot = $&over"
echo "undershoot = $&under"
echo "settled_pp_uv = $&settled_pp_uv"
.endc
.end
