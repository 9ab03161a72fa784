v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tus_comp: StrongARM comparator with SR latch and input swap} -400 -400 0 0 0.4 0.4 {}
T {clk high: evaluate; clk low: sa, sb, xp, xn precharged to avdd; the buffered NOR SR latch holds q.} -400 -360 0 0 0.25 0.25 {}
T {swap = 0: q = 1 when V(inp) > V(inn); swap = 1: TGs exchange the inputs, q = 1 when V(inn) > V(inp).} -400 -330 0 0 0.25 0.25 {}
T {After a strobe every node is at a rail (latch regenerated, SR latch set); idle (clk low) it draws no current (DR7).} -400 -300 0 0 0.25 0.25 {}
T {Offset <= 8 mV at 3 sigma (DR2): sigma 1.55 mV in 20 fixed-seed samples at tt (benches/comp.sp, comp_offset_mv).} -400 -270 0 0 0.25 0.25 {}
T {Noise <= 0.3 mV rms (DR2): 0.10-0.12 mV over the corners with the 4u/8u swap switches (benches/comp_noise.sp, comp_noise_mv).} -400 -240 0 0 0.25 0.25 {}
C {ipin.sym} -400 100 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 130 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 160 0 0 {name=p3 lab=swap}
C {ipin.sym} -400 190 0 0 {name=p4 lab=swapb}
C {ipin.sym} -400 220 0 0 {name=p5 lab=clk}
C {opin.sym} -400 250 0 0 {name=p6 lab=q}
C {iopin.sym} -400 280 0 0 {name=p7 lab=avdd}
C {iopin.sym} -400 310 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MS1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p9 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 100 0 0 {name=p10 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 20 130 0 1 {name=p11 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 100 0 1 {name=p12 sig_type=std_logic lab=vss}
T {Swap TG inp -> gp, closed when swap = 0. L = 0.6u: gate sees avdd, VGS rating at 3.6 V (DR8)} 70 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 100 0 0 {name=MS2 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 70 0 1 {name=p13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 100 0 0 {name=p14 sig_type=std_logic lab=swap}
C {lab_pin.sym} 440 130 0 1 {name=p15 sig_type=std_logic lab=gp}
C {lab_pin.sym} 440 100 0 1 {name=p16 sig_type=std_logic lab=avdd}
T {PMOS half: W = 4u/8u give ~0.75 kOhm at 1.5 V. Twice the width of the first cut (2u/4u):
the input pair's kick at each strobe meets the two paths' resistance mismatch, which moved the threshold
by a part that cmp_swap does not reverse (R15; comp_fixed_3sigma). L = 0.5u: gate sees avdd, VGS rating at 3.6 V (DR8)} 490 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 100 0 0 {name=MS3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=p17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 100 0 0 {name=p18 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 860 130 0 1 {name=p19 sig_type=std_logic lab=gn}
C {lab_pin.sym} 860 100 0 1 {name=p20 sig_type=std_logic lab=vss}
T {Swap TG inn -> gn, closed when swap = 0.} 910 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 100 0 0 {name=MS4 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 70 0 1 {name=p21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1240 100 0 0 {name=p22 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1280 130 0 1 {name=p23 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1280 100 0 1 {name=p24 sig_type=std_logic lab=avdd}
T {PMOS half.} 1330 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MS5 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p25 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 260 0 0 {name=p26 sig_type=std_logic lab=swap}
C {lab_pin.sym} 20 290 0 1 {name=p27 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 260 0 1 {name=p28 sig_type=std_logic lab=vss}
T {Swap TG inp -> gn, closed when swap = 1.} 70 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MS6 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=p29 sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 260 0 0 {name=p30 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 440 290 0 1 {name=p31 sig_type=std_logic lab=gn}
C {lab_pin.sym} 440 260 0 1 {name=p32 sig_type=std_logic lab=avdd}
T {PMOS half.} 490 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MS7 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=p33 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 260 0 0 {name=p34 sig_type=std_logic lab=swap}
C {lab_pin.sym} 860 290 0 1 {name=p35 sig_type=std_logic lab=gp}
C {lab_pin.sym} 860 260 0 1 {name=p36 sig_type=std_logic lab=vss}
T {Swap TG inn -> gp, closed when swap = 1.} 910 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=MS8 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=p37 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1240 260 0 0 {name=p38 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 1280 290 0 1 {name=p39 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1280 260 0 1 {name=p40 sig_type=std_logic lab=avdd}
T {PMOS half.} 1330 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=M0 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=p41 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 420 0 0 {name=p42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 450 0 1 {name=p43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=p44 sig_type=std_logic lab=vss}
T {Tail switch, on while clk is high (evaluate). W/L = 1u/1u limits
the current so that the pair integrates for ns, not ps (noise, DR2). L = 0.6u: gate sees avdd, VGS rating at 3.6 V (DR8)} 70 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 420 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=p45 sig_type=std_logic lab=xp}
C {lab_pin.sym} 420 450 0 1 {name=p46 sig_type=std_logic lab=vss}
T {cap_cmim on xp: with the tail current it sets the integration
time, and the noise is ~ kT/C of this node (DR2).} 490 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 420 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 840 390 0 1 {name=p47 sig_type=std_logic lab=xn}
C {lab_pin.sym} 840 450 0 1 {name=p48 sig_type=std_logic lab=vss}
T {Matched to C1.} 910 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 420 0 0 {name=M1 l=2u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 390 0 1 {name=p49 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1240 420 0 0 {name=p50 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1280 450 0 1 {name=p51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 420 0 1 {name=p52 sig_type=std_logic lab=vss}
T {Input pair W/L = 24/2 (48 um2 each): sigma(dVT) = 7 mV*um
* sqrt(2/48) = 1.4 mV, 3 sigma 4.3 mV of the 8 mV (DR2).
Gates near 1.5 V (1.1-1.9 V): VGS <= 1.9 V.} 1330 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 580 0 0 {name=M2 l=2u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=p53 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 580 0 0 {name=p54 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 610 0 1 {name=p55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 580 0 1 {name=p56 sig_type=std_logic lab=vss}
T {Matched to M1; drawn as its own device (own mismatch draw).} 70 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 580 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=p57 sig_type=std_logic lab=sa}
C {lab_pin.sym} 400 580 0 0 {name=p58 sig_type=std_logic lab=sb}
C {lab_pin.sym} 440 610 0 1 {name=p59 sig_type=std_logic lab=xp}
C {lab_pin.sym} 440 580 0 1 {name=p60 sig_type=std_logic lab=vss}
T {Latch NMOS W/L = 4/1: its offset is divided by the
integration gain of the input pair. L = 0.6u: gate sees avdd, VGS rating at 3.6 V (DR8)} 490 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 580 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=p61 sig_type=std_logic lab=sb}
C {lab_pin.sym} 820 580 0 0 {name=p62 sig_type=std_logic lab=sa}
C {lab_pin.sym} 860 610 0 1 {name=p63 sig_type=std_logic lab=xn}
C {lab_pin.sym} 860 580 0 1 {name=p64 sig_type=std_logic lab=vss}
T {Matched to M3.} 910 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 580 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=p65 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1240 580 0 0 {name=p66 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1280 610 0 1 {name=p67 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1280 580 0 1 {name=p68 sig_type=std_logic lab=avdd}
T {Latch PMOS W/L = 2/1; acts last in the regeneration. L = 0.5u: gate sees avdd, VGS rating at 3.6 V (DR8)} 1330 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 740 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=p69 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 740 0 0 {name=p70 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 770 0 1 {name=p71 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 740 0 1 {name=p72 sig_type=std_logic lab=avdd}
T {Matched to M5.} 70 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 740 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 710 0 1 {name=p73 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 400 740 0 0 {name=p74 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 770 0 1 {name=p75 sig_type=std_logic lab=sa}
C {lab_pin.sym} 440 740 0 1 {name=p76 sig_type=std_logic lab=avdd}
T {Precharge of sa to avdd while clk is low (reset). L = 0.5u: gate sees avdd, VGS rating at 3.6 V (DR8)} 490 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 740 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 710 0 1 {name=p77 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 820 740 0 0 {name=p78 sig_type=std_logic lab=clk}
C {lab_pin.sym} 860 770 0 1 {name=p79 sig_type=std_logic lab=sb}
C {lab_pin.sym} 860 740 0 1 {name=p80 sig_type=std_logic lab=avdd}
T {Precharge of sb.} 910 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 740 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 710 0 1 {name=p81 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1240 740 0 0 {name=p82 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 770 0 1 {name=p83 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1280 740 0 1 {name=p84 sig_type=std_logic lab=avdd}
T {Precharge of xp: no memory of the last decision.} 1330 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=p85 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 900 0 0 {name=p86 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 930 0 1 {name=p87 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 900 0 1 {name=p88 sig_type=std_logic lab=avdd}
T {Precharge of xn.} 70 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 900 0 0 {name=M11 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=p89 sig_type=std_logic lab=ia}
C {lab_pin.sym} 400 900 0 0 {name=p90 sig_type=std_logic lab=sa}
C {lab_pin.sym} 440 930 0 1 {name=p91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 900 0 1 {name=p92 sig_type=std_logic lab=vss}
T {Buffer ia = not sa: sa and sb each see one identical
inverter whatever the latch holds (no state-dependent
load, so no memory offset). L = 0.6u: gate sees avdd, VGS rating at 3.6 V (DR8)} 490 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 900 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=p93 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 820 900 0 0 {name=p94 sig_type=std_logic lab=sa}
C {lab_pin.sym} 860 930 0 1 {name=p95 sig_type=std_logic lab=ia}
C {lab_pin.sym} 860 900 0 1 {name=p96 sig_type=std_logic lab=avdd}
T {Buffer pull-up. L = 0.5u: gate sees avdd, VGS rating at 3.6 V (DR8)} 910 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 900 0 0 {name=M13 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=p97 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1240 900 0 0 {name=p98 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1280 930 0 1 {name=p99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 900 0 1 {name=p100 sig_type=std_logic lab=vss}
T {Buffer ib = not sb, as M11.} 1330 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1060 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=p101 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1060 0 0 {name=p102 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 1090 0 1 {name=p103 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1060 0 1 {name=p104 sig_type=std_logic lab=avdd}
T {Buffer pull-up.} 70 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1060 0 0 {name=M15 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1030 0 1 {name=p105 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 1060 0 0 {name=p106 sig_type=std_logic lab=ib}
C {lab_pin.sym} 440 1090 0 1 {name=p107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1060 0 1 {name=p108 sig_type=std_logic lab=vss}
T {NOR q = not(ib or qb): ia high (inp > inn) sets q = 1;
both low (clk low) holds.} 490 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1060 0 0 {name=M16 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1030 0 1 {name=p109 sig_type=std_logic lab=q}
C {lab_pin.sym} 820 1060 0 0 {name=p110 sig_type=std_logic lab=qb}
C {lab_pin.sym} 860 1090 0 1 {name=p111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1060 0 1 {name=p112 sig_type=std_logic lab=vss}
T {NOR pull-down.} 910 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1060 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1030 0 1 {name=p113 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1240 1060 0 0 {name=p114 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1280 1090 0 1 {name=p115 sig_type=std_logic lab=n17}
C {lab_pin.sym} 1280 1060 0 1 {name=p116 sig_type=std_logic lab=avdd}
T {NOR series pull-up, W = 2u for two in series. L = 0.5u: gate sees avdd, VGS rating at 3.6 V (DR8)} 1330 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1220 0 0 {name=M18 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=p117 sig_type=std_logic lab=n17}
C {lab_pin.sym} -20 1220 0 0 {name=p118 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 1250 0 1 {name=p119 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1220 0 1 {name=p120 sig_type=std_logic lab=avdd}
T {NOR series pull-up.} 70 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1220 0 0 {name=M19 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1190 0 1 {name=p121 sig_type=std_logic lab=qb}
C {lab_pin.sym} 400 1220 0 0 {name=p122 sig_type=std_logic lab=ia}
C {lab_pin.sym} 440 1250 0 1 {name=p123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1220 0 1 {name=p124 sig_type=std_logic lab=vss}
T {NOR qb = not(ia or q).} 490 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1220 0 0 {name=M20 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1190 0 1 {name=p125 sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 1220 0 0 {name=p126 sig_type=std_logic lab=q}
C {lab_pin.sym} 860 1250 0 1 {name=p127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1220 0 1 {name=p128 sig_type=std_logic lab=vss}
T {NOR pull-down.} 910 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1220 0 0 {name=M21 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1190 0 1 {name=p129 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1240 1220 0 0 {name=p130 sig_type=std_logic lab=ia}
C {lab_pin.sym} 1280 1250 0 1 {name=p131 sig_type=std_logic lab=n21}
C {lab_pin.sym} 1280 1220 0 1 {name=p132 sig_type=std_logic lab=avdd}
T {NOR series pull-up.} 1330 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1380 0 0 {name=M22 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=p133 sig_type=std_logic lab=n21}
C {lab_pin.sym} -20 1380 0 0 {name=p134 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1410 0 1 {name=p135 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 1380 0 1 {name=p136 sig_type=std_logic lab=avdd}
T {NOR series pull-up.} 70 1340 0 0 0.2 0.2 {}
