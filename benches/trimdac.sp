trimdac: the trim DAC on OTA1, all 64 codes, output-referred step and range
* OTA1 (tus_ota) in unity differential feedback at DC, biased by tus_bias, with tus_trimdac on its
* folding nodes; the trim bits are driven at avdd levels as the level shifters drive them. For each
* code the differential output is OTA1's input-referred offset; the filter carries an offset at
* INT1's virtual ground to its output with the gain kout (`python3 python/ladder.py --offset-gain`;
* tests/test_benches.py holds this value to it). Prints min_step_mv (smallest step between adjacent
* codes, output-referred; monotonic when positive), step_mv (mean step, full range over 63) and
* range_mv (from the middle of the range to its nearer end). Run under mismatch by the
* project's trim_monotonic_mismatch row (second review, case 3).
vdd avdd 0 {vdd}
vref vcm 0 1.5
xbias ib1 ib2 ib3 ibd avdd 0 tus_bias
xl2 ib2 ib2 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xl3 ib3 ib3 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xota outn outp outp outn cmfb vbref trp trn ib1 avdd 0 tus_ota
xdac t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 trp trn vcm ibd avdd 0 tus_trimdac
* continuous common-mode servo standing in for the switched-capacitor CMFB at DC (more cmfb sinks
* more current and lowers the outputs)
rcp outp ocm 100meg
rcn outn ocm 100meg
ecm cmfb 0 vol='v(vbref) + 10*(v(ocm) - 1.5)'
* the code as a swept voltage; each bit and its complement at avdd levels
vcode code 0 0
bt5 t5 0 v={vdd}*(floor(v(code)/32+0.5/32) - 2*floor(v(code)/64+0.5/64))
bb5 tb5 0 v={vdd} - v(t5)
bt4 t4 0 v={vdd}*(floor(v(code)/16+0.5/16) - 2*floor(v(code)/32+0.5/32))
bb4 tb4 0 v={vdd} - v(t4)
bt3 t3 0 v={vdd}*(floor(v(code)/8+0.5/8) - 2*floor(v(code)/16+0.5/16))
bb3 tb3 0 v={vdd} - v(t3)
bt2 t2 0 v={vdd}*(floor(v(code)/4+0.5/4) - 2*floor(v(code)/8+0.5/8))
bb2 tb2 0 v={vdd} - v(t2)
bt1 t1 0 v={vdd}*(floor(v(code)/2+0.5/2) - 2*floor(v(code)/4+0.5/4))
bb1 tb1 0 v={vdd} - v(t1)
bt0 t0 0 v={vdd}*(floor(v(code)/1+0.5/1) - 2*floor(v(code)/2+0.5/2))
bb0 tb0 0 v={vdd} - v(t0)
.control
dc vcode 0 63 1
let vo = v(outp) - v(outn)
let kout = 2.4167
let steps = vo[1,63] - vo[0,62]
* smallest step between adjacent codes, output-referred, mV
let min_step_mv = 1e3*kout*vecmin(steps)
* mean step over the whole range, output-referred, mV
let step_mv = 1e3*kout*(vo[63] - vo[0])/63
* range from the middle (between codes 31 and 32) to the nearer end, output-referred, mV
let mid = (vo[31] + vo[32])/2
let up = vo[63] - mid
let down = mid - vo[0]
let range_mv = 1e3*kout*0.5*(up + down - abs(up - down))
echo "min_step_mv = $&min_step_mv"
echo "step_mv = $&step_mv"
echo "range_mv = $&range_mv"
let off_mid_mv = 1e3*kout*mid
echo "ota1_offset_mid_mv = $&off_mid_mv"
.endc
.end
