v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tus_clkbuf: clock buffers, ph1/ph2 (avdd) -> phi1, phi1b, phi2, phi2b} -400 -400 0 0 0.4 0.4 {}
T {Each phase: input inverter, then a TG branch (2 inversions to phi) and an inverter branch (3 inversions} -400 -360 0 0 0.25 0.25 {}
T {to phib) of equal delay, held in step by a weak cross-coupled pair; output inverters sized for 2 pF, edges <= 20 ns.} -400 -330 0 0 0.25 0.25 {}
T {Equal rise and fall delays keep the bench's ~100 ns non-overlap of ph1/ph2. All hv; no static current.} -400 -300 0 0 0.25 0.25 {}
C {ipin.sym} -400 100 0 0 {name=p1 lab=ph1}
C {ipin.sym} -400 130 0 0 {name=p2 lab=ph2}
C {opin.sym} -400 160 0 0 {name=p3 lab=phi1}
C {opin.sym} -400 190 0 0 {name=p4 lab=phi1b}
C {opin.sym} -400 220 0 0 {name=p5 lab=phi2}
C {opin.sym} -400 250 0 0 {name=p6 lab=phi2b}
C {iopin.sym} -400 280 0 0 {name=p7 lab=avdd}
C {iopin.sym} -400 310 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MA1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p9 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 100 0 0 {name=p10 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 20 130 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=p12 sig_type=std_logic lab=vss}
T {x1 = not ph1: sharpens the 10-20 ns bench edge. L = 0.6u: gate sees avdd, VGS rating at 3.6 V (DR8)} 70 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 100 0 0 {name=MB1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 70 0 1 {name=p13 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 400 100 0 0 {name=p14 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 440 130 0 1 {name=p15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 440 100 0 1 {name=p16 sig_type=std_logic lab=avdd}
T {W = 4u: drives the TG and the inverter MC/MD. L = 0.5u: gate sees avdd, VGS rating at 3.6 V (DR8)} 490 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 100 0 0 {name=MC1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=p17 sig_type=std_logic lab=c1}
C {lab_pin.sym} 820 100 0 0 {name=p18 sig_type=std_logic lab=x1}
C {lab_pin.sym} 860 130 0 1 {name=p19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 100 0 1 {name=p20 sig_type=std_logic lab=vss}
T {c1 = ph1, one inverter delay after x1 (to phi1b).} 910 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 100 0 0 {name=MD1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 70 0 1 {name=p21 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1240 100 0 0 {name=p22 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1280 130 0 1 {name=p23 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1280 100 0 1 {name=p24 sig_type=std_logic lab=avdd}
T {W = 4u: drives the output inverter gate (~0.15 pF).} 1330 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=ME1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p25 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 260 0 0 {name=p26 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 290 0 1 {name=p27 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 260 0 1 {name=p28 sig_type=std_logic lab=vss}
T {Always-on TG: b1 = x1 with about one inverter's delay,
so phi1 and phi1b switch together.} 70 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MF1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=p29 sig_type=std_logic lab=b1}
C {lab_pin.sym} 400 260 0 0 {name=p30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 290 0 1 {name=p31 sig_type=std_logic lab=x1}
C {lab_pin.sym} 440 260 0 1 {name=p32 sig_type=std_logic lab=avdd}
T {PMOS half of the always-on TG.} 490 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MG1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=p33 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 260 0 0 {name=p34 sig_type=std_logic lab=c1}
C {lab_pin.sym} 860 290 0 1 {name=p35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 260 0 1 {name=p36 sig_type=std_logic lab=vss}
T {Weak cross-coupled pair b1/c1: pulls the two
complementary nodes into step (skew a few ns).} 910 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=MH1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=p37 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1240 260 0 0 {name=p38 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1280 290 0 1 {name=p39 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1280 260 0 1 {name=p40 sig_type=std_logic lab=avdd}
T {Weak: 1/4 of the driving stages.} 1330 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MI1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=p41 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 420 0 0 {name=p42 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 450 0 1 {name=p43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=p44 sig_type=std_logic lab=vss}
T {Other half of the weak pair.} 70 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 420 0 0 {name=MJ1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 390 0 1 {name=p45 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 400 420 0 0 {name=p46 sig_type=std_logic lab=b1}
C {lab_pin.sym} 440 450 0 1 {name=p47 sig_type=std_logic lab=c1}
C {lab_pin.sym} 440 420 0 1 {name=p48 sig_type=std_logic lab=avdd}
T {Other half of the weak pair.} 490 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 420 0 0 {name=MK1 l=0.6u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 390 0 1 {name=p49 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 820 420 0 0 {name=p50 sig_type=std_logic lab=b1}
C {lab_pin.sym} 860 450 0 1 {name=p51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 420 0 1 {name=p52 sig_type=std_logic lab=vss}
T {Output phi1 = not b1. W = 8u: ~0.6 kOhm, 2 pF edge ~5 ns. L = 0.6u: gate sees avdd, VGS rating at 3.6 V (DR8)} 910 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 420 0 0 {name=ML1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 390 0 1 {name=p53 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1240 420 0 0 {name=p54 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1280 450 0 1 {name=p55 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1280 420 0 1 {name=p56 sig_type=std_logic lab=avdd}
T {W = 16u: matches the NMOS pull-down. L = 0.5u: gate sees avdd, VGS rating at 3.6 V (DR8)} 1330 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 580 0 0 {name=MM1 l=0.6u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=p57 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -20 580 0 0 {name=p58 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 610 0 1 {name=p59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 580 0 1 {name=p60 sig_type=std_logic lab=vss}
T {Output phi1b = not c1, same size as phi1.} 70 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 580 0 0 {name=MN1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=p61 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 400 580 0 0 {name=p62 sig_type=std_logic lab=c1}
C {lab_pin.sym} 440 610 0 1 {name=p63 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 440 580 0 1 {name=p64 sig_type=std_logic lab=avdd}
T {As ML1.} 490 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 580 0 0 {name=MA2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=p65 sig_type=std_logic lab=x2}
C {lab_pin.sym} 820 580 0 0 {name=p66 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 860 610 0 1 {name=p67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 580 0 1 {name=p68 sig_type=std_logic lab=vss}
T {x2 = not ph2: sharpens the 10-20 ns bench edge. L = 0.6u: gate sees avdd, VGS rating at 3.6 V (DR8)} 910 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 580 0 0 {name=MB2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=p69 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1240 580 0 0 {name=p70 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1280 610 0 1 {name=p71 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1280 580 0 1 {name=p72 sig_type=std_logic lab=avdd}
T {W = 4u: drives the TG and the inverter MC/MD. L = 0.5u: gate sees avdd, VGS rating at 3.6 V (DR8)} 1330 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 740 0 0 {name=MC2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=p73 sig_type=std_logic lab=c2}
C {lab_pin.sym} -20 740 0 0 {name=p74 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 770 0 1 {name=p75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 740 0 1 {name=p76 sig_type=std_logic lab=vss}
T {c2 = ph2, one inverter delay after x2 (to phi2b).} 70 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 740 0 0 {name=MD2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 710 0 1 {name=p77 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 400 740 0 0 {name=p78 sig_type=std_logic lab=x2}
C {lab_pin.sym} 440 770 0 1 {name=p79 sig_type=std_logic lab=c2}
C {lab_pin.sym} 440 740 0 1 {name=p80 sig_type=std_logic lab=avdd}
T {W = 4u: drives the output inverter gate (~0.15 pF).} 490 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 740 0 0 {name=ME2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 710 0 1 {name=p81 sig_type=std_logic lab=x2}
C {lab_pin.sym} 820 740 0 0 {name=p82 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 860 770 0 1 {name=p83 sig_type=std_logic lab=b2}
C {lab_pin.sym} 860 740 0 1 {name=p84 sig_type=std_logic lab=vss}
T {Always-on TG: b2 = x2 with about one inverter's delay,
so phi2 and phi2b switch together.} 910 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 740 0 0 {name=MF2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 710 0 1 {name=p85 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1240 740 0 0 {name=p86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 770 0 1 {name=p87 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1280 740 0 1 {name=p88 sig_type=std_logic lab=avdd}
T {PMOS half of the always-on TG.} 1330 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MG2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=p89 sig_type=std_logic lab=b2}
C {lab_pin.sym} -20 900 0 0 {name=p90 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 930 0 1 {name=p91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=p92 sig_type=std_logic lab=vss}
T {Weak cross-coupled pair b2/c2: pulls the two
complementary nodes into step (skew a few ns).} 70 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 900 0 0 {name=MH2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=p93 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 400 900 0 0 {name=p94 sig_type=std_logic lab=c2}
C {lab_pin.sym} 440 930 0 1 {name=p95 sig_type=std_logic lab=b2}
C {lab_pin.sym} 440 900 0 1 {name=p96 sig_type=std_logic lab=avdd}
T {Weak: 1/4 of the driving stages.} 490 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 900 0 0 {name=MI2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=p97 sig_type=std_logic lab=c2}
C {lab_pin.sym} 820 900 0 0 {name=p98 sig_type=std_logic lab=b2}
C {lab_pin.sym} 860 930 0 1 {name=p99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 900 0 1 {name=p100 sig_type=std_logic lab=vss}
T {Other half of the weak pair.} 910 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 900 0 0 {name=MJ2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=p101 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1240 900 0 0 {name=p102 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1280 930 0 1 {name=p103 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1280 900 0 1 {name=p104 sig_type=std_logic lab=avdd}
T {Other half of the weak pair.} 1330 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1060 0 0 {name=MK2 l=0.6u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=p105 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -20 1060 0 0 {name=p106 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 1090 0 1 {name=p107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1060 0 1 {name=p108 sig_type=std_logic lab=vss}
T {Output phi2 = not b2. W = 8u: ~0.6 kOhm, 2 pF edge ~5 ns. L = 0.6u: gate sees avdd, VGS rating at 3.6 V (DR8)} 70 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1060 0 0 {name=ML2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1030 0 1 {name=p109 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 400 1060 0 0 {name=p110 sig_type=std_logic lab=b2}
C {lab_pin.sym} 440 1090 0 1 {name=p111 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 440 1060 0 1 {name=p112 sig_type=std_logic lab=avdd}
T {W = 16u: matches the NMOS pull-down. L = 0.5u: gate sees avdd, VGS rating at 3.6 V (DR8)} 490 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1060 0 0 {name=MM2 l=0.6u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1030 0 1 {name=p113 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 820 1060 0 0 {name=p114 sig_type=std_logic lab=c2}
C {lab_pin.sym} 860 1090 0 1 {name=p115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1060 0 1 {name=p116 sig_type=std_logic lab=vss}
T {Output phi2b = not c2, same size as phi2.} 910 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1060 0 0 {name=MN2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1030 0 1 {name=p117 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1240 1060 0 0 {name=p118 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1280 1090 0 1 {name=p119 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1280 1060 0 1 {name=p120 sig_type=std_logic lab=avdd}
T {As ML2.} 1330 1020 0 0 0.2 0.2 {}
