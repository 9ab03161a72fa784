v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tus_ota: fully differential folded cascode, hv PMOS input pair. V(outp)-V(outn) = +A (V(inp)-V(inn)).} -400 -900 0 0 0.4 0.4 {}
T {All currents are mirrored from ib: tus_bias sinks 2.5 uA (constant gm) out of ib through the diode MPB.
Budget at tt: ib 2.5 + tail 20 + outputs 2 x 5 + bias branches 3 x 2.5 = 40 uA (<= 55 uA, architecture, Blocks and ports).
trp / trn: folding nodes under the outp / outn cascodes. Current into trp raises V(outp) (open loop) and,
in unity feedback, moves V(outp)-V(outn) by +(I(trp)-I(trn))/gm1, gm1 = 93 uS at tt.
cmfb: gate of the 5 uA part of each folding sink (MNCP/MNCN); vbref: the diode MND at the same density, i.e.
the cmfb voltage at nominal currents (0.70 / 0.78 / 0.87 V at ff / tt / ss).
DR8: every device here has L >= 1u, so no gate exceeds the kit's rating even where it can see the full supply
(inputs, cmfb and outputs can reach a rail during power-up).
Measured with an ideal 2.5 uA sink (ss / tt / ff): supply 40.0 / 40.1 / 40.2 uA; A0 80.9 dB, >= 80.3 dB over 1.5 +- 0.45 V
per side and >= 71.9 dB at 1.5 +- 0.9 V per side; trim 9.4 / 10.7 / 11.9 mV per uA of I(trp)-I(trn) in unity feedback.
A common current Ic into trp and trn raises the output common mode by about 20 mV per uA (cmfb must rise to sink it).} -400 -850 0 0 0.25 0.25 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -540 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -510 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=cmfb}
C {opin.sym} -400 -450 0 0 {name=p6 lab=vbref}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=trp}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=trn}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=ib}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=avdd}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -500 0 0 {name=MPB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -470 0 1 {name=p112 sig_type=std_logic lab=ib}
C {lab_pin.sym} -120 -500 0 0 {name=p113 sig_type=std_logic lab=ib}
C {lab_pin.sym} -80 -530 0 1 {name=p114 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -80 -500 0 1 {name=p115 sig_type=std_logic lab=avdd}
T {MPB: ib diode, 2.5 uA. W/L = 10/2: tus_bias core unit density (DR2); L = 2u: mirror ro} 10 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -300 0 0 {name=MPM1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -270 0 1 {name=p116 sig_type=std_logic lab=vbref}
C {lab_pin.sym} -120 -300 0 0 {name=p117 sig_type=std_logic lab=ib}
C {lab_pin.sym} -80 -330 0 1 {name=p118 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -80 -300 0 1 {name=p119 sig_type=std_logic lab=avdd}
T {MPM1: 2.5 uA into MND} 10 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -100 0 0 {name=MND l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=p120 sig_type=std_logic lab=vbref}
C {lab_pin.sym} -120 -100 0 0 {name=p121 sig_type=std_logic lab=vbref}
C {lab_pin.sym} -80 -70 0 1 {name=p122 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -100 0 1 {name=p123 sig_type=std_logic lab=vss}
T {MND: vbref diode, 2.5 uA, same density as the sinks MNS*/MNC*: cmfb = vbref at nominal currents} 10 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 100 0 0 {name=MPM2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 130 0 1 {name=p124 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -120 100 0 0 {name=p125 sig_type=std_logic lab=ib}
C {lab_pin.sym} -80 70 0 1 {name=p126 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -80 100 0 1 {name=p127 sig_type=std_logic lab=avdd}
T {MPM2: 2.5 uA into MNBC} 10 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 300 0 0 {name=MNBC l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=p128 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -120 300 0 0 {name=p129 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -80 330 0 1 {name=p130 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 300 0 1 {name=p131 sig_type=std_logic lab=vss}
T {MNBC: vcn diode, W/L = 1/6: folding nodes at 0.28 / 0.35 / 0.43 V (slow_cold / tt / fast_hot; .op of OTA1 with bias and trim DAC)} 10 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 500 0 0 {name=MPBC l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 530 0 1 {name=p132 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -120 500 0 0 {name=p133 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -80 470 0 1 {name=p134 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -80 500 0 1 {name=p135 sig_type=std_logic lab=avdd}
T {MPBC: vcp diode, W/L = 1/3: the PMOS sources MPTP/MPTN keep Vds = 0.35-0.44 V (ss-ff)} 10 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 700 0 0 {name=MNM3 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 670 0 1 {name=p136 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -120 700 0 0 {name=p137 sig_type=std_logic lab=vbref}
C {lab_pin.sym} -80 730 0 1 {name=p138 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 700 0 1 {name=p139 sig_type=std_logic lab=vss}
T {MNM3: 2.5 uA out of MPBC} 10 670 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -500 0 0 {name=CDB model=cap_cmim w=5.6e-6 l=5.6e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 -530 0 1 {name=p192 sig_type=std_logic lab=ib}
C {lab_pin.sym} 400 -470 0 1 {name=p193 sig_type=std_logic lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=CDR model=cap_cmim w=5.6e-6 l=5.6e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=p194 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 400 -70 0 1 {name=p195 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CDN model=cap_cmim w=5.6e-6 l=5.6e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=p196 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 400 330 0 1 {name=p197 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=CDP model=cap_cmim w=5.6e-6 l=5.6e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 470 0 1 {name=p198 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 400 530 0 1 {name=p199 sig_type=std_logic lab=avdd}
T {CDB, CDR, CDN, CDP: decoupling, 4 Cu = 0.19 pF from each bias net (top plate) to the rail of its diode (bottom plate);
the drawn INT1 has them in its capacitor array's ring row, so they are here for LVS too. dV = Cc / (Cc + Cd + Cnet) x vdd:
with the net's own 0.22-0.29 pF (extracted) the 2 fF that phi1 keeps on vbref through MN4P/MN4N's overlap moves it
2f / 0.48p x 3.6 V = 15 mV, and the cascode gates' 0.2 fF a phase (shielded tracks) under 2 mV; the kicks the cascodes take
from the outputs through Cgd fall from 45 to 20 mV on vcp and from 39 to 6 mV on vcn (slow_cold, int1 bench).
They do not make up for a clock track beside a bias net: 29 fF would still move it 29f / 0.44p x 3.0 V = 0.2 V.} 300 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=MPT l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -470 0 1 {name=p140 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 -500 0 0 {name=p141 sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 -530 0 1 {name=p142 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 820 -500 0 1 {name=p143 sig_type=std_logic lab=avdd}
T {MPT: tail, 8 fingers of the unit 10u/2u: 8 x 2.5 = 20 uA; L = 2u for ro; Vds >= 0.55 V at avdd = 3.0 V (ss)} 910 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MP1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=p144 sig_type=std_logic lab=trn}
C {lab_pin.sym} 780 -300 0 0 {name=p145 sig_type=std_logic lab=inp}
C {lab_pin.sym} 820 -330 0 1 {name=p146 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 -300 0 1 {name=p147 sig_type=std_logic lab=tail}
T {MP1, MP2: 4 fingers of 10u/2u (ng = 4, one mismatch draw of the whole 40u/2u) at 10 uA = the tus_bias core unit's density (DR2); gm/ID = 9.3, gm1 = 93 uS;
40 x 2 um2 each for 1/f and offset; bulk on the common source} 910 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=MP2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=p148 sig_type=std_logic lab=trp}
C {lab_pin.sym} 780 -100 0 0 {name=p149 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 -130 0 1 {name=p150 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 -100 0 1 {name=p151 sig_type=std_logic lab=tail}
T {input common mode vcm = 1.5 V; tail node 2.21 / 2.32 / 2.43 V (ff / tt / ss)} 700 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -500 0 0 {name=MPTP l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -470 0 1 {name=p152 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1680 -500 0 0 {name=p153 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1720 -530 0 1 {name=p154 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1720 -500 0 1 {name=p155 sig_type=std_logic lab=avdd}
T {MPTP, MPTN: output branch, 40u/4u = the W/L of 20u/2u at four times its area: their share of the input offset halves (filter_offset_3sigma); 4.7 uA at tt (L = 4u against MPB's 2u); Vdsat 0.17 V} 1810 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -300 0 0 {name=MPKP l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -270 0 1 {name=p156 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1680 -300 0 0 {name=p157 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1720 -330 0 1 {name=p158 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1720 -300 0 1 {name=p159 sig_type=std_logic lab=avdd}
T {MPKP, MPKN: PMOS cascodes, Vdsat 0.17 V: outputs reach avdd - 0.5 V} 1810 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -100 0 0 {name=MNKP l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=p160 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1680 -100 0 0 {name=p161 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1720 -70 0 1 {name=p162 sig_type=std_logic lab=trp}
C {lab_pin.sym} 1720 -100 0 1 {name=p163 sig_type=std_logic lab=vss}
T {MNKP, MNKN: NMOS cascodes at 5 uA, gm ro ~ 110, Vdsat 0.16 V: outputs reach 0.5 V} 1810 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 100 0 0 {name=MNSP l=8u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=p164 sig_type=std_logic lab=trp}
C {lab_pin.sym} 1680 100 0 0 {name=p165 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1720 130 0 1 {name=p166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=p167 sig_type=std_logic lab=vss}
T {MNSP, MNSN: fixed sink 10 uA; 40u/8u = the W/L of 20u/4u at four times its area, so the current (4 x MND) and Vdsat (0.21 V) stay and their share of the input offset halves (filter_offset_3sigma); L = 8u for 1/f and ro} 1810 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 300 0 0 {name=MNCP l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=p168 sig_type=std_logic lab=trp}
C {lab_pin.sym} 1680 300 0 0 {name=p169 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1720 330 0 1 {name=p170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 300 0 1 {name=p171 sig_type=std_logic lab=vss}
T {MNCP, MNCN: CMFB sink 5 uA, gate cmfb; also takes the trim DAC's common current} 1810 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -500 0 0 {name=MPTN l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -470 0 1 {name=p172 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2580 -500 0 0 {name=p173 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2620 -530 0 1 {name=p174 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2620 -500 0 1 {name=p175 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -300 0 0 {name=MPKN l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -270 0 1 {name=p176 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2580 -300 0 0 {name=p177 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2620 -330 0 1 {name=p178 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2620 -300 0 1 {name=p179 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -100 0 0 {name=MNKN l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=p180 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2580 -100 0 0 {name=p181 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2620 -70 0 1 {name=p182 sig_type=std_logic lab=trn}
C {lab_pin.sym} 2620 -100 0 1 {name=p183 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 100 0 0 {name=MNSN l=8u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=p184 sig_type=std_logic lab=trn}
C {lab_pin.sym} 2580 100 0 0 {name=p185 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 2620 130 0 1 {name=p186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 100 0 1 {name=p187 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 300 0 0 {name=MNCN l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=p188 sig_type=std_logic lab=trn}
C {lab_pin.sym} 2580 300 0 0 {name=p189 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2620 330 0 1 {name=p190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 300 0 1 {name=p191 sig_type=std_logic lab=vss}
