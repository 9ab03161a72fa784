v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tus_cmfb: switched-capacitor common-mode feedback for tus_ota; no static current.} -400 -900 0 0 0.4 0.4 {}
T {Cc = 4 Cu per side from outp / outn to cmfb, always connected. Cs = 2 Cu per side:
phi1: Cs between vcm and vbref (refresh);  phi2: Cs between the output and cmfb (in parallel with Cc).
Steady state: V(cmfb) = V(vbref) + (V(outp)+V(outn))/2 - V(vcm). Cu = cap_cmim 5.6u x 5.6u, about 48 fF.
Load on each OTA output: Cc + Cs = 0.29 pF in phi2, 0.19 pF in phi1, against 6.4-8.5 pF integrating caps.
Cs against Cc plus the cmfb gates: a common-mode error falls to about 0.6 of itself each clock period (transient, tt).
Switch charge: MN3's channel charge on cmfb, reflected through Cc, stepped the output common mode by 25 mV between
phi1 and phi2; half-size dummies on cmfb (MN3DP/MN3DN) leave 4-11 mV (whole filter, tt).
Switches: transmission gates (tus_tg sizes) where the node swings (outputs) or sits at vcm = 1.5 V;
NMOS only at vbref and cmfb (0.6-1.0 V), where the NMOS alone has Vgs >= 2 V.
DR8: phi1/phi2 swing 0 to avdd, so NMOS L = 0.6u and PMOS L = 0.5u (VGS rating at 3.6 V).} -400 -850 0 0 0.25 0.25 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=vbref}
C {opin.sym} -400 -480 0 0 {name=p5 lab=cmfb}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=phi1}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=phi1b}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=phi2}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=phi2b}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=avdd}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -500 0 0 {name=CCP model=cap_cmim w=5.6e-6 l=5.6e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 1 {name=p112 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 0 -470 0 1 {name=p113 sig_type=std_logic lab=outp}
T {CCP: Cc = 4 Cu = 0.19 pF; top plate on cmfb (the high-impedance node), bottom plate on the driven output} 60 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CSP model=cap_cmim w=5.6e-6 l=5.6e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=p114 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 -270 0 1 {name=p115 sig_type=std_logic lab=op}
T {CSP: Cs = 2 Cu = 0.1 pF; bottom plate on the vcm / output side} 60 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MN1P l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p116 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 -100 0 0 {name=p117 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 20 -70 0 1 {name=p118 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 -100 0 1 {name=p119 sig_type=std_logic lab=vss}
T {MN1, MP1: output switch, phi2: TG, NMOS 1u/0.6u, PMOS 2u/0.5u (tus_tg sizes: R_on ~ 3 kOhm mid-rail)} 110 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MP1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=p120 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 100 0 0 {name=p121 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 20 70 0 1 {name=p122 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 100 0 1 {name=p123 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN2P l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p124 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -20 300 0 0 {name=p125 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 20 330 0 1 {name=p126 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 300 0 1 {name=p127 sig_type=std_logic lab=vss}
T {MN2, MP2: vcm switch, phi1: TG, since the NMOS alone has only Vgs = 1.5 V at avdd = 3.0 V} 110 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MP2P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=p128 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 500 0 0 {name=p129 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 20 470 0 1 {name=p130 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 500 0 1 {name=p131 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MN3P l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=p132 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} -20 700 0 0 {name=p133 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 20 730 0 1 {name=p134 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 700 0 1 {name=p135 sig_type=std_logic lab=vss}
T {MN3: cmfb switch, phi2: NMOS only, cmfb sits at 0.6-1.0 V} 110 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MN4P l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=p136 sig_type=std_logic lab=vbref}
C {lab_pin.sym} -20 900 0 0 {name=p137 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 20 930 0 1 {name=p138 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 900 0 1 {name=p139 sig_type=std_logic lab=vss}
T {MN4: vbref switch, phi1: NMOS only, vbref = 0.70-0.87 V} 110 870 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -500 0 0 {name=CCN model=cap_cmim w=5.6e-6 l=5.6e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1300 -530 0 1 {name=p140 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1300 -470 0 1 {name=p141 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=CSN model=cap_cmim w=5.6e-6 l=5.6e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=p142 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1300 -270 0 1 {name=p143 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=MN1N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=p144 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 -100 0 0 {name=p145 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1320 -70 0 1 {name=p146 sig_type=std_logic lab=on}
C {lab_pin.sym} 1320 -100 0 1 {name=p147 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 100 0 0 {name=MP1N l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=p148 sig_type=std_logic lab=on}
C {lab_pin.sym} 1280 100 0 0 {name=p149 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1320 70 0 1 {name=p150 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1320 100 0 1 {name=p151 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=MN2N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=p152 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1280 300 0 0 {name=p153 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1320 330 0 1 {name=p154 sig_type=std_logic lab=on}
C {lab_pin.sym} 1320 300 0 1 {name=p155 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 500 0 0 {name=MP2N l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 530 0 1 {name=p156 sig_type=std_logic lab=on}
C {lab_pin.sym} 1280 500 0 0 {name=p157 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1320 470 0 1 {name=p158 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 500 0 1 {name=p159 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 700 0 0 {name=MN3N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 1 {name=p160 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1280 700 0 0 {name=p161 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1320 730 0 1 {name=p162 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1320 700 0 1 {name=p163 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 900 0 0 {name=MN4N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=p164 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1280 900 0 0 {name=p165 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1320 930 0 1 {name=p166 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1320 900 0 1 {name=p167 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MN3DP l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=p168 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} -20 1100 0 0 {name=p169 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 20 1130 0 1 {name=p170 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 20 1100 0 1 {name=p171 sig_type=std_logic lab=vss}
T {MN3DP, MN3DN: dummies of MN3, half its width, drain and source on cmfb, gate phi2b. They take back the
channel charge MN3 leaves on cmfb at the end of phi2, which Cc turned into a 25 mV output common-mode step.} 110 1070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1100 0 0 {name=MN3DN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=p172 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1280 1100 0 0 {name=p173 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1320 1130 0 1 {name=p174 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1320 1100 0 1 {name=p175 sig_type=std_logic lab=vss}
