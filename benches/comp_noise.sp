comparator input-referred noise: .noise of tus_comp's first stage at the start of a strobe
* Replica of tus_comp's input path with the same devices and sizes: the swap TGs closed for swap = 0
* (MS1..MS4), the input pair M1/M2 (24u/2u, ng = 4) and the tail switch M0 with clk = avdd, gates at
* vcm = 1.5 V and drains at avdd behind noiseless 1 kOhm loads (the X nodes start the strobe at avdd).
* The StrongARM integrates the pair's current for tint, so a decision sees the input-referred noise
* through the window |sinc(pi f tint)|^2:  sigma^2 = integral of Svin(f) sinc^2(pi f tint) df,
* 10 Hz to 10 GHz (1/f included down to 10 Hz, below the 2 ms of one search).
* tint = 2.68 ns is the shortest integration time that benches/comp.sp prints (comp_tint_ns, fast_hot):
* the shortest window passes the most noise, so this is the upper estimate at every corner.
.param vcm = 1.5
.param rl = 1k

vdda avdd 0 {vdd}
vcm vcm 0 {vcm}
vin vin 0 dc 0 ac 1
ep inp vcm vin 0 0.5
en inn vcm vin 0 -0.5
* swap TGs of tus_comp, closed (swap = 0, swapb = avdd)
xms1 inp avdd gp 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
xms2 gp 0 inp avdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xms3 inn avdd gn 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
xms4 gn 0 inn avdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
* first stage of tus_comp at the start of evaluation
xm0 tail avdd 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
xm1 xp gp tail 0 sg13_hv_nmos w=24u l=2u ng=4 m=1
xm2 xn gn tail 0 sg13_hv_nmos w=24u l=2u ng=4 m=1
rlp avdd xp {rl} noisy=0
rln avdd xn {rl} noisy=0

.noise v(xp,xn) vin dec 20 10 10g
.control
run
setplot noise1
let f = frequency
let tint = 2.68e-9
let x = pi * f * tint
let w = (sin(x) / x)^2
let s = inoise_spectrum^2 * w
* trapezoid sum over the sweep (one pass over its points)
let n = length(f)
let acc = 0
let i = 1
while i lt n
  let acc = acc + 0.5 * (s[i] + s[i-1]) * (f[i] - f[i-1])
  let i = i + 1
end
let vn_mv = sqrt(acc) * 1e3
* input-referred noise of one decision, rms, differential
echo "comp_noise_mv = $&vn_mv"
* input-referred density at 10 MHz (point 140 of the sweep: 20 a decade from 10 Hz), differential
let k10 = 140
let en_nv = inoise_spectrum[k10] * 1e9
echo "comp_en_nv = $&en_nv"
.endc
.end
