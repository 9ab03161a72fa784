trimdac: the trim DAC on OTA1 with its switched-capacitor CMFB, all 64 codes, output-referred step and range
.param fclk=128k tper={1/fclk} tr=15n gap=100n settle=3

* SUPPLIES AND PHASES
vdd avdd 0 {vdd}
vref vcm 0 1.5
* the phases and their complements as tus_clkbuf drives them, 85 ns apart, edges through 1 kOhm into 2 pF
vp1 p1s 0 pulse({vdd} 0 {tper/2-gap-tr} {tr} {tr} {tper/2+gap-tr} {tper})
vp1b p1bs 0 pulse(0 {vdd} {tper/2-gap-tr} {tr} {tr} {tper/2+gap-tr} {tper})
vp2 p2s 0 pulse(0 {vdd} {tper/2-tr} {tr} {tr} {tper/2-gap-tr} {tper})
vp2b p2bs 0 pulse({vdd} 0 {tper/2-tr} {tr} {tr} {tper/2-gap-tr} {tper})
rp1 p1s p1 1k
cp1 p1 0 2p
rp1b p1bs p1b 1k
cp1b p1b 0 2p
rp2 p2s p2 1k
cp2 p2 0 2p
rp2b p2bs p2b 1k
cp2b p2b 0 2p

* OTA1 IN UNITY FEEDBACK
xbias ib1 ib2 ib3 ibd avdd 0 tus_bias
xl2 ib2 ib2 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xl3 ib3 ib3 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xota outn outp outp outn cmfb vbref trp trn ib1 avdd 0 tus_ota
* CMFB on the outputs in phi2, as in INT1
xcmfb outp outn vcm vbref cmfb p1 p1b p2 p2b avdd 0 tus_cmfb
* INT2's input branch and INT1's damping branch
xclp outp 0 cap_cmim w=5.6u l=5.6u m=36
xcln outn 0 cap_cmim w=5.6u l=5.6u m=36

* TRIM DAC
xdac t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 trp trn vcm ibd avdd 0 tus_trimdac
* binary count at avdd levels, as the level shifters drive the bits: a new code every half period,
* 0.2 us after a phase starts, from period settle on
vt5 t5 0 pulse(0 {vdd} {(settle+32/2)*tper+0.2u} {tr} {tr} {32*tper/2-tr} {32*tper})
vb5 tb5 0 pulse({vdd} 0 {(settle+32/2)*tper+0.2u} {tr} {tr} {32*tper/2-tr} {32*tper})
vt4 t4 0 pulse(0 {vdd} {(settle+16/2)*tper+0.2u} {tr} {tr} {16*tper/2-tr} {16*tper})
vb4 tb4 0 pulse({vdd} 0 {(settle+16/2)*tper+0.2u} {tr} {tr} {16*tper/2-tr} {16*tper})
vt3 t3 0 pulse(0 {vdd} {(settle+8/2)*tper+0.2u} {tr} {tr} {8*tper/2-tr} {8*tper})
vb3 tb3 0 pulse({vdd} 0 {(settle+8/2)*tper+0.2u} {tr} {tr} {8*tper/2-tr} {8*tper})
vt2 t2 0 pulse(0 {vdd} {(settle+4/2)*tper+0.2u} {tr} {tr} {4*tper/2-tr} {4*tper})
vb2 tb2 0 pulse({vdd} 0 {(settle+4/2)*tper+0.2u} {tr} {tr} {4*tper/2-tr} {4*tper})
vt1 t1 0 pulse(0 {vdd} {(settle+2/2)*tper+0.2u} {tr} {tr} {2*tper/2-tr} {2*tper})
vb1 tb1 0 pulse({vdd} 0 {(settle+2/2)*tper+0.2u} {tr} {tr} {2*tper/2-tr} {2*tper})
vt0 t0 0 pulse(0 {vdd} {(settle+1/2)*tper+0.2u} {tr} {tr} {1*tper/2-tr} {1*tper})
vb0 tb0 0 pulse({vdd} 0 {(settle+1/2)*tper+0.2u} {tr} {tr} {1*tper/2-tr} {1*tper})

* the CMFB gate has no DC path
.ic v(cmfb)=0.85
.options method=gear reltol=1e-4

.control
save v(outp) v(outn)
tran 20n 275u 0 50n
let tper = 1/128e3
* OTA1's offset to the filter output: `python3 python/ladder.py --offset-gain`
let kout = 2.4167
let vd = v(outp) - v(outn)
* each code read 20 ns before the end of the phase it was set in
let vo = vector(64)*0
let k = 0
while k < 64
  let tk = (3 + k/2)*tper + 3.77e-6
  meas tran vk find vd at=$&tk
  let vo[k] = vk
  let k = k + 1
end

* FIGURES
let steps = vo[1,63] - vo[0,62]
let min_step_mv = 1e3*kout*vecmin(steps)
let max_step_mv = 1e3*kout*vecmax(steps)
let step_mv = 1e3*kout*(vo[63] - vo[0])/63
* range from mid-scale (between codes 31 and 32) to the nearer end
let mid = (vo[31] + vo[32])/2
let up = vo[63] - mid
let down = mid - vo[0]
let range_mv = 1e3*kout*0.5*(up + down - abs(up - down))
let off_mid_mv = 1e3*kout*mid
echo "min_step_mv = $&min_step_mv"
echo "max_step_mv = $&max_step_mv"
echo "step_mv = $&step_mv"
echo "range_mv = $&range_mv"
echo "ota1_offset_mid_mv = $&off_mid_mv"
* each code's output for the search bench, mV
let k = 0
while k < 64
  let code_mv = 1e3*kout*vo[k]
  echo "dac_code $&k $&code_mv"
  let k = k + 1
end
.endc
.end
