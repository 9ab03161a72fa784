psrr: whole filter on transistors, 100 mV 1 kHz ripple on avdd, input held at vcm
* Code 63, where supply modulation of the DAC current shows (DR11). The start is the offset that code
* sets (python3 python/ladder.py --offset-ic 0.0315); python/psrr.py fits the ladder's modes out.
.include filter_bench.inc
.param ripple=0.1 fripple=1k
.param v1ic=0.023625 i2ic=0.021000 v3ic=0.031500
vdd avdd 0 sin({vdd} {ripple} {fripple})
vsp sinp 0 1.5
vsn sinn 0 1.5
vt5 trim5 0 {vddl}
vt4 trim4 0 {vddl}
vt3 trim3 0 {vddl}
vt2 trim2 0 {vddl}
vt1 trim1 0 {vddl}
vt0 trim0 0 {vddl}
vhold cal_hold 0 0
vswap cmp_swap 0 0
* one strobe of the comparator in the middle of phi2 of the third period (DR7)
vclk cmp_clk 0 pwl(0 0 {2.75*tper} 0 {2.75*tper+tr} {vddl} {3.0*tper} {vddl} {3.0*tper+tr} 0)
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(avdd)
tran 100n 1.125m 0 100n
wrdata psrr.txt v(outp) v(outn) v(avdd)
.endc
.end
