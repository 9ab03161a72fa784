comp_noise: comparator input-referred noise of one decision, from .noise of tus_comp at the start of its integration phase
.param vcm=1.5 rsrc=1k cload=5p tr=15n lbig=1e15

* INPUT
vdda avdd 0 {vdd}
vcm vcm 0 {vcm}
vin vin 0 dc 0 ac 1
ep sp vcm vin 0 0.5
en sn vcm vin 0 -0.5
rp sp inp {rsrc} noisy=0
rn sn inn {rsrc} noisy=0
cp inp 0 {cload}
cn inn 0 {cload}

* CELLS
vsw swap 0 0
vswb swapb 0 {vdd}
* xc: the cell for .noise, evaluating (clk at avdd), its inputs straight from the source so that
* the source's RC does not roll off the gain that refers the noise to the input
vclk clk 0 {vdd}
xc sp sn swap swapb clk q avdd 0 tus_comp
* xt: an equal cell on the same input, strobed once, that times the integration
vclkt clkt 0 pulse(0 {vdd} 0.5u {tr} {tr} 0.5u 10u)
xt inp inn swap swapb clkt qt avdd 0 tus_comp

* DC only (open at every analysed frequency): at the start of integration the precharged nodes
* sit at avdd and have no DC path of their own with clk high
lxp xc.xp avdd {lbig}
lxn xc.xn avdd {lbig}
lsa xc.sa avdd {lbig}
lsb xc.sb avdd {lbig}

.options method=gear reltol=1e-4

.control
* NOISE at the start of integration, input-referred
noise v(xc.xp,xc.xn) vin dec 20 10 10g
* INTEGRATION TIME: clk at mid-rail to the first of sa, sb 0.6 V (about one hv PMOS threshold) below
* avdd, where the cross-coupled pair takes over; 1 mV input
* the DC-only inductors of xc would stall the transient: shorts there keep xc static
alter lxp = 1n
alter lxn = 1n
alter lsa = 1n
alter lsb = 1n
alter vin dc = 1m
save v(avdd) v(clkt) v(xt.sa) v(xt.sb)
tran 0.5n 1.5u 0 2n
let va = v(avdd)[0]
let ah = 0.5*va
meas tran tcl when v(clkt)=$&ah rise=1
let sath = va - 0.6
meas tran tsa when v(xt.sa)=$&sath fall=1 td=0.5u
meas tran tsb when v(xt.sb)=$&sath fall=1 td=0.5u
let tend = 0.5*(tsa + tsb - abs(tsa - tsb))
let tint = tend - tcl
let tint_ns = 1e9*tint
echo "comp_tint_ns = $&tint_ns"
set tint_s = "$&tint"

* one decision sees it through the window of one integration:
* sigma^2 = integral of Svin(f) sinc^2(pi f tint) df, 10 Hz to 10 GHz
setplot noise1
let tint = $tint_s
let f = frequency
let x = pi*f*tint
let s = inoise_spectrum^2*(sin(x)/x)^2
let n = length(f)
let acc = 0
let i = 1
while i lt n
  let acc = acc + 0.5*(s[i] + s[i-1])*(f[i] - f[i-1])
  let i = i + 1
end
let vn_mv = 1e3*sqrt(acc)
echo "comp_noise_mv = $&vn_mv"
* input-referred density at 10 MHz (point 140 of 20 a decade from 10 Hz)
let en_nv = 1e9*inoise_spectrum[140]
echo "comp_en_nv = $&en_nv"
.endc
.end
