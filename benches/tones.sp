tones: whole filter on transistors, coherent 1 kHz and 12 kHz sines through 600 ohm per side
* Records for python/measure.py (gain_1k_db, atten_12k_db, thd_1k_db); power from the transient.
* 1 kHz and 12 kHz each make a whole number of cycles in 128 clock periods (1 ms). Each run
* settles 1 ms and records 1 ms (DR6).
.include filter_bench.inc
* differential input amplitude (peak) for 1.6 Vpp differential at the output at -0.18 dB
.param ain=0.817 fin=1k
vdd avdd 0 {vdd}
vsp sinp 0 sin(1.5 {ain/2} {fin})
vsn sinn 0 sin(1.5 {-ain/2} {fin})
* trim code 32: mid-scale
vt5 trim5 0 {vddl}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vhold cal_hold 0 0
vswap cmp_swap 0 0
* one strobe of the comparator in the middle of phi2 of the third period, so that the SR latch is
* set long before any record (DR7); INT3's output is held then (DR13)
vclk cmp_clk 0 pwl(0 0 {2.75*tper} 0 {2.75*tper+tr} {vddl} {3.0*tper} {vddl} {3.0*tper+tr} 0)
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(sinp) v(sinn) v(avdd) v(dvdd) i(vdd) i(vddl) v(xdut.q)
tran 100n 2m 0 100n
* power from both supplies, averaged over the 1 ms record after the strobe (DR7)
let pwr = -v(avdd)*i(vdd) - v(dvdd)*i(vddl)
meas tran pavg avg pwr from=1m to=2m
let power_mw = pavg*1e3
echo "power_mw = $&power_mw"
* latch state at the end of the record: q within 10 % of a rail means the SR latch is set (DR7)
meas tran comp_q_v find v(xdut.q) at=2m
meas tran vavdd_end find v(avdd) at=2m
let latch_set = (comp_q_v lt 0.1*vavdd_end) or (comp_q_v gt 0.9*vavdd_end)
echo "latch_set = $&latch_set"
wrdata tones_1k.txt v(outp) v(outn) v(sinp) v(sinn)
alterparam fin=12k
reset
save v(outp) v(outn) v(sinp) v(sinn)
tran 100n 2m 0 100n
wrdata tones_12k.txt v(outp) v(outn) v(sinp) v(sinn)
.endc
.end
