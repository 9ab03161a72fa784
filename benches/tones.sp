tones: whole filter on transistors, coherent 1 kHz and 12 kHz sines through 600 ohm per side
* One record carries both tones: 1 kHz for 1.6 Vpp differential at the output, and 12 kHz at a
* quarter of its input amplitude. Each makes a whole number of cycles in 128 clock periods (1 ms),
* so python/measure.py reads each from its own DFT bin: gain_1k_db, atten_12k_db (12 kHz gain
* against 1 kHz gain) and thd_1k_db (harmonics 2 to 7, clear of every intermodulation product up
* to the fifth order). The run starts on the sines' steady state: the integrators' outputs are
* set by .ic to what `python3 python/ladder.py --ic 3.78e-6 1e3 0.8146 12e3 0.20365` prints
* (tests/test_benches.py holds them to it). It settles 32 periods (0.25 ms) for what the ideal
* equations leave out and records 1 ms (DR6). Power is taken over the record, long after the
* strobe that sets the comparator's SR latch (DR7).
.include filter_bench.inc
* differential input amplitudes (peak): 0.8146 V at 1 kHz gives 1.6 Vpp at the output at -0.157 dB
.param ain=0.8146 a12=0.20365
.param v1ic=-0.128488 i2ic=-0.122168 v3ic=-0.419088
vdd avdd 0 {vdd}
vsp sinp x12p sin(1.5 {ain/2} 1k)
vsp12 x12p 0 sin(0 {a12/2} 12k)
vsn sinn x12n sin(1.5 {-ain/2} 1k)
vsn12 x12n 0 sin(0 {-a12/2} 12k)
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
tran 100n 1.25m 0 100n
* power from both supplies, averaged over the 1 ms record
let pwr = -v(avdd)*i(vdd) - v(dvdd)*i(vddl)
meas tran pavg avg pwr from=0.25m to=1.25m
let power_mw = pavg*1e3
echo "power_mw = $&power_mw"
* latch state at the end of the record: q within 10 % of a rail means the SR latch is set (DR7)
meas tran comp_q_v find v(xdut.q) at=1.249m
meas tran vavdd_end find v(avdd) at=1.249m
let latch_set = (comp_q_v lt 0.1*vavdd_end) or (comp_q_v gt 0.9*vavdd_end)
echo "latch_set = $&latch_set"
wrdata tones.txt v(outp) v(outn) v(sinp) v(sinn)
.endc
.end
