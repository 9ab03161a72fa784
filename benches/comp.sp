comparator and level shifters: decisions at +-1 mV in both swap states, shifter delays, idle current, kickback
.param vcm = 1.5
.param rsrc = 1k
.param cload = 5p
.param tr = 10n

* SUPPLIES
vdda avdd 0 {vdd}
vddc avddc 0 {vdd}
vddl dvdd 0 {vddl}
vcm vcm 0 {vcm}

* INPUT
* 1 kOhm and 5 pF a side, as INT3's held output with the filter's load
* differential input V(sp) - V(sn) = v(vd); k = 0..4: -1, +1, +1, -1, -1 mV
vvd vd 0 PWL(0 -1m 2.5u -1m 2.51u 1m 6.5u 1m 6.51u -1m 12u -1m)
ep sp vcm vd 0 0.5
en sn vcm vd 0 -0.5
rp sp inp {rsrc}
rn sn inn {rsrc}
cp inp 0 {cload}
cn inn 0 {cload}

* STROBE AND SWAP
* five strobes (clk high 1 us) at t = 2k+1 us; inputs and swap change at 2k+0.5 us
* logic-side strobe and swap at dvdd levels; swap high for k = 2, 3
vclk clks 0 PWL(0 0 1u 0 1.01u {vddl} 2u {vddl} 2.01u 0 3u 0 3.01u {vddl} 4u {vddl} 4.01u 0
+ 5u 0 5.01u {vddl} 6u {vddl} 6.01u 0 7u 0 7.01u {vddl} 8u {vddl} 8.01u 0 9u 0 9.01u {vddl} 10u {vddl} 10.01u 0)
vswap swapl 0 PWL(0 0 4.5u 0 4.51u {vddl} 8.5u {vddl} 8.51u 0)

* CELLS
xuclk clks clk clkb_nc dvdd avdd 0 tus_lsup
xuswp swapl swap swapb dvdd avdd 0 tus_lsup
xc inp inn swap swapb clk q avddc 0 tus_comp
xdn q ql dvdd avdd 0 tus_lsdn

.options method=gear reltol=1e-4 maxord=2 abstol=1e-13 chgtol=1e-16
.tran 1n 12u 0 20n
.control
save v(avdd) v(dvdd) v(ql) v(q) v(clk) v(clks) v(xc.qb) v(xc.sa) v(xc.sb) v(inp) v(inn) v(vd) i(vddc) i(vddl) i(vdda)
run
* decisions: q, at dvdd levels through tus_lsdn, read with clk low at 2k+2.4 us
meas tran d0 find v(ql) at=2.4u
meas tran d1 find v(ql) at=4.4u
meas tran d2 find v(ql) at=6.4u
meas tran d3 find v(ql) at=8.4u
meas tran d4 find v(ql) at=10.4u
* the SR latch's q and qb and the StrongARM nodes at rails after a strobe (DR7): q, qb with clk low
* at 4.4 us (after k = 1), sa, sb at the end of the evaluate phase (3.9 us)
meas tran q1 find v(q) at=4.4u
meas tran qb1 find v(xc.qb) at=4.4u
meas tran sa1 find v(xc.sa) at=3.9u
meas tran sb1 find v(xc.sb) at=3.9u
let vl = v(dvdd)[0]
let va = v(avdd)[0]
let vh = 0.5 * vl
let ah = 0.5 * va
let ok = (d0 lt 0.1*vl) * (d1 gt 0.9*vl) * (d2 lt 0.1*vl) * (d3 gt 0.9*vl) * (d4 lt 0.1*vl)
let rails = (q1 gt 0.95*va) * (qb1 lt 0.05*va) * (sa1 lt 0.05*va) * (sb1 gt 0.95*va)
echo "comp_ok = $&ok"
echo "comp_rails_ok = $&rails"
* lsup delay: strobe at dvdd (clks) to the comparator clk at avdd, strobe k = 1 (rise 3 us, fall 4 us)
meas tran tup_r trig v(clks) val=$&vh rise=2 targ v(clk) val=$&ah rise=2
meas tran tup_f trig v(clks) val=$&vh fall=2 targ v(clk) val=$&ah fall=2
* lsdn delay: q at avdd to ql at dvdd, rise at k = 1 and fall at k = 2
meas tran tdn_r trig v(q) val=$&ah rise=1 td=2.5u targ v(ql) val=$&vh rise=1 td=2.5u
meas tran tdn_f trig v(q) val=$&ah fall=1 td=4.5u targ v(ql) val=$&vh fall=1 td=4.5u
let lsup_d = 1e9 * 0.5 * (tup_r + tup_f + abs(tup_r - tup_f))
let lsdn_d = 1e9 * 0.5 * (tdn_r + tdn_f + abs(tdn_r - tdn_f))
echo "lsup_delay_ns = $&lsup_d"
echo "lsdn_delay_ns = $&lsdn_d"
* idle current of the comparator (its own supply), clk low after five strobes, 10.5 to 12 us
meas tran iidle avg i(vddc) from=10.5u to=12u
let idle_ua = abs(iidle) * 1e6
echo "comp_idd_idle_ua = $&idle_ua"
* idle current of the three level shifters (avdd and dvdd), same window: inputs low, q low
meas tran ilsa avg i(vdda) from=10.5u to=12u
meas tran ilsl avg i(vddl) from=10.5u to=12u
let ls_ua = (abs(ilsa) + abs(ilsl)) * 1e6
echo "ls_idd_idle_ua = $&ls_ua"
* kickback: peak-to-peak of V(inp) - V(inn) at the comparator pins over strobe k = 1 (3 to 4.5 us),
* with the input source constant (+1 mV) behind 1 kOhm and 5 pF a side
let vdi = v(inp) - v(inn)
meas tran kmax max vdi from=2.9u to=4.5u
meas tran kmin min vdi from=2.9u to=4.5u
let kick_mv = (kmax - kmin) * 1e3
echo "comp_kick_mv = $&kick_mv"
.endc
.end
