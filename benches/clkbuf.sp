clock buffers: edges, phi/phib skew, non-overlap with 2 pF a output
.param cl = 2p
.param tr = 15n
vdda avdd 0 {vdd}

* PHASES
* 128 kHz, period 7.8125 us; ph1 and ph2 high 3.8 us each, 100 ns apart at mid-rail
vph1 ph1 0 PULSE(0 {vdd} 0.1u {tr} {tr} 3.8u 7.8125u 3)
vph2 ph2 0 PULSE(0 {vdd} 4.0063u {tr} {tr} 3.8u 7.8125u 3)

* BUFFERS INTO 2 PF
xb ph1 ph2 phi1 phi1b phi2 phi2b avdd 0 tus_clkbuf
c1 phi1 0 {cl}
c2 phi1b 0 {cl}
c3 phi2 0 {cl}
c4 phi2b 0 {cl}

.options method=gear reltol=1e-4
.tran 0.1n 16u 0 5n
.control
save v(avdd) v(ph1) v(ph2) v(phi1) v(phi1b) v(phi2) v(phi2b) i(vdda)
run
let va = v(avdd)[0]
let lo = 0.1*va
let hi = 0.9*va
let mid = 0.5*va
* second period: phi1 rises near 7.9 us, falls near 11.6 us
meas tran tr1 trig v(phi1) val=$&lo rise=2 targ v(phi1) val=$&hi rise=2
meas tran tf1 trig v(phi1) val=$&hi fall=2 targ v(phi1) val=$&lo fall=2
meas tran tr1b trig v(phi1b) val=$&lo rise=2 targ v(phi1b) val=$&hi rise=2
meas tran tf1b trig v(phi1b) val=$&hi fall=2 targ v(phi1b) val=$&lo fall=2
* skew phi1 rise vs phi1b fall (mid-rail crossings), and the other edge
meas tran sk1 trig v(phi1) val=$&mid rise=2 targ v(phi1b) val=$&mid fall=2
meas tran sk2 trig v(phi1) val=$&mid fall=2 targ v(phi1b) val=$&mid rise=2
meas tran sk3 trig v(phi2) val=$&mid rise=2 targ v(phi2b) val=$&mid fall=2
meas tran sk4 trig v(phi2) val=$&mid fall=2 targ v(phi2b) val=$&mid rise=2
* non-overlap: phi1 falling below 10 % to phi2 rising above 10 %, and phi2 to phi1
meas tran no12 trig v(phi1) val=$&lo fall=2 targ v(phi2) val=$&lo rise=2
meas tran no21 trig v(phi2) val=$&lo fall=1 targ v(phi1) val=$&lo rise=2
meas tran dly trig v(ph1) val=$&mid rise=2 targ v(phi1) val=$&mid rise=2
meas tran iavg avg i(vdda) from=7.8125u to=15.625u
let ea = 0.5*(tr1 + tf1 + abs(tr1 - tf1))
let eb = 0.5*(tr1b + tf1b + abs(tr1b - tf1b))
let edge_ns = 1e9 * 0.5*(ea + eb + abs(ea - eb))
let s12 = 0.5*(abs(sk1) + abs(sk2) + abs(abs(sk1) - abs(sk2)))
let s34 = 0.5*(abs(sk3) + abs(sk4) + abs(abs(sk3) - abs(sk4)))
let skew_ns = 1e9 * 0.5*(s12 + s34 + abs(s12 - s34))
let nov_ns = 1e9 * 0.5*(no12 + no21 - abs(no12 - no21))
let dly_ns = dly * 1e9
let iclk_ua = abs(iavg) * 1e6
* slowest 10-90 % edge of phi1, phi1b into 2 pF
echo "clk_edge_ns = $&edge_ns"
* largest phi/phib mid-rail skew of either phase
echo "clk_skew_ns = $&skew_ns"
* smallest phi1/phi2 non-overlap at the 10 % points (the bench gives 100 ns at mid-rail)
echo "clk_nonoverlap_ns = $&nov_ns"
echo "clk_delay_ns = $&dly_ns"
* average supply current over one period with 4 x 2 pF
echo "clk_idd_ua = $&iclk_ua"
.endc
.end
