v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Every gate may see the full supply during a ramp: NMOS L >= 0.6u, PMOS L >= 0.5u everywhere (DR8).} -400 -560 0 0 0.22 0.22 {}
C {iopin.sym} -380 -380 0 0 {name=p1 lab=ib1}
C {iopin.sym} -380 -350 0 0 {name=p2 lab=ib2}
C {iopin.sym} -380 -320 0 0 {name=p3 lab=ib3}
C {iopin.sym} -380 -290 0 0 {name=p4 lab=ibd}
C {iopin.sym} -380 -260 0 0 {name=p5 lab=avdd}
C {iopin.sym} -380 -230 0 0 {name=p6 lab=vss}
T {core (beta multiplier)} -100 -420 0 0 0.30 0.30 {}
T {gm of MP1 = const/R1 (K = 4; I ~ 1/R1^1.5 in moderate inversion); the OTA input pairs (40/2 at 10 uA)
share MP1's current density, so their gm tracks 1/R1 too (DR2). ib1 moves 0.70x (slow_cold) to 1.37x (fast_hot).
Cell ~5.8 uA at tt: core 5 uA, cascode bias 0.63 uA, start-up 0.07 uA; outputs are the consumers'.} -100 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -300 0 0 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -330 0 1 {name=p7 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -80 -300 0 0 {name=p8 sig_type=std_logic lab=vp}
C {lab_pin.sym} -40 -270 0 1 {name=p9 sig_type=std_logic lab=vp}
C {lab_pin.sym} -40 -300 0 1 {name=p10 sig_type=std_logic lab=avdd}
T {W/L = 10/2 at 2.5 uA: the gm-setting unit, same density as the OTA input pairs (DR2)} 10 -325 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -140 0 0 {name=MP2 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -170 0 1 {name=p11 sig_type=std_logic lab=ns}
C {lab_pin.sym} -80 -140 0 0 {name=p12 sig_type=std_logic lab=vp}
C {lab_pin.sym} -40 -110 0 1 {name=p13 sig_type=std_logic lab=vn}
C {lab_pin.sym} -40 -140 0 1 {name=p14 sig_type=std_logic lab=avdd}
T {W/L = 40/2: K = 4 against MP1; R1 in its source} 10 -165 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 560 -300 0 0 {name=R1 w=0.5u l=62.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -330 0 1 {name=p15 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 560 -270 0 1 {name=p16 sig_type=std_logic lab=ns}
T {rppd 0.5/62.5 = 32.2 kOhm: sets 2.5 uA at tt.
w = 0.5u as the trim DAC's resistor, so width variation cancels in the trim step.
rppd, not rhigh: +-10 % over corners and flat
in temperature (rhigh moves 0.66x..1.45x).} 630 -325 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 20 0 0 {name=MN1 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -10 0 1 {name=p17 sig_type=std_logic lab=vp}
C {lab_pin.sym} -80 20 0 0 {name=p18 sig_type=std_logic lab=vn}
C {lab_pin.sym} -40 50 0 1 {name=p19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 20 0 1 {name=p20 sig_type=std_logic lab=vss}
T {W/L = 10/8: long L, since its VDS = vp follows avdd:
0.18 % of ib1 per 100 mV of ripple (0.27 % with L = 4u);
a cascode here stalled the DC operating point} 10 -5 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 180 0 0 {name=MN2 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 150 0 1 {name=p21 sig_type=std_logic lab=vn}
C {lab_pin.sym} -80 180 0 0 {name=p22 sig_type=std_logic lab=vn}
C {lab_pin.sym} -40 210 0 1 {name=p23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 180 0 1 {name=p24 sig_type=std_logic lab=vss}
T {diode, ~0.8 V; master of every output} 10 155 0 0 0.20 0.20 {}
T {NMOS cascode bias: vnc = VGS(MNB) + VGS(MNCB)} 560 -120 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -60 0 0 {name=MP3 l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=p25 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 580 -60 0 0 {name=p26 sig_type=std_logic lab=vp}
C {lab_pin.sym} 620 -30 0 1 {name=p27 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 620 -60 0 1 {name=p28 sig_type=std_logic lab=avdd}
T {1/4 of MP1: 0.63 uA, saves current} 670 -85 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MNCB l=1u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=p29 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 580 100 0 0 {name=p30 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 620 130 0 1 {name=p31 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 100 0 1 {name=p32 sig_type=std_logic lab=vss}
T {1/4 of the output cascode's W at 1/4 current: same VGS} 670 75 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=MNB l=8u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=p33 sig_type=std_logic lab=vb}
C {lab_pin.sym} 580 260 0 0 {name=p34 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 290 0 1 {name=p35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=p36 sig_type=std_logic lab=vss}
T {1/4 of MN2: its VGS, so the output mirrors
sit at MN2's VDS (matched)} 670 235 0 0 0.20 0.20 {}
T {outputs: cascoded NMOS sinks (supply rejection)} 1200 -420 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -300 0 0 {name=MC1 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 1 {name=p37 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 1220 -300 0 0 {name=p38 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1260 -270 0 1 {name=p39 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1260 -300 0 1 {name=p40 sig_type=std_logic lab=vss}
T {cascode: raises output resistance;
port sits near avdd - 1 V, lots of room} 1310 -325 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -170 0 0 {name=MO1 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -200 0 1 {name=p41 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1220 -170 0 0 {name=p42 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1260 -140 0 1 {name=p43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -170 0 1 {name=p44 sig_type=std_logic lab=vss}
T {mirror of MN2: 2.5 uA to OTA1} 1310 -195 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 30 0 0 {name=MC2 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 0 0 1 {name=p45 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1220 30 0 0 {name=p46 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1260 60 0 1 {name=p47 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1260 30 0 1 {name=p48 sig_type=std_logic lab=vss}
T {cascode: raises output resistance;
port sits near avdd - 1 V, lots of room} 1310 5 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 160 0 0 {name=MO2 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 130 0 1 {name=p49 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1220 160 0 0 {name=p50 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1260 190 0 1 {name=p51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 160 0 1 {name=p52 sig_type=std_logic lab=vss}
T {mirror of MN2: 2.5 uA to OTA2} 1310 135 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 360 0 0 {name=MC3 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 330 0 1 {name=p53 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 1220 360 0 0 {name=p54 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1260 390 0 1 {name=p55 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1260 360 0 1 {name=p56 sig_type=std_logic lab=vss}
T {cascode: raises output resistance;
port sits near avdd - 1 V, lots of room} 1310 335 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 490 0 0 {name=MO3 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 460 0 1 {name=p57 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1220 490 0 0 {name=p58 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1260 520 0 1 {name=p59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 490 0 1 {name=p60 sig_type=std_logic lab=vss}
T {mirror of MN2: 2.5 uA to OTA3} 1310 465 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 690 0 0 {name=MC4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 660 0 1 {name=p61 sig_type=std_logic lab=ibd}
C {lab_pin.sym} 1220 690 0 0 {name=p62 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1260 720 0 1 {name=p63 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1260 690 0 1 {name=p64 sig_type=std_logic lab=vss}
T {cascode: raises output resistance;
port sits near avdd - 1 V, lots of room} 1310 665 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 820 0 0 {name=MO4 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 790 0 1 {name=p65 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1220 820 0 0 {name=p66 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1260 850 0 1 {name=p67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 820 0 1 {name=p68 sig_type=std_logic lab=vss}
T {mirror of MN2: 0.23 uA to the trim DAC (W = 1/10 of MN2)} 1310 795 0 0 0.20 0.20 {}
T {start-up: st high while the core is off; MS1 pulls vp down and the core runs; then MS2 holds st low} -100 340 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 460 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 430 0 1 {name=p69 sig_type=std_logic lab=vp}
C {lab_pin.sym} -80 460 0 0 {name=p70 sig_type=std_logic lab=st}
C {lab_pin.sym} -40 490 0 1 {name=p71 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 460 0 1 {name=p72 sig_type=std_logic lab=vss}
T {L = 1u >= 0.6u: st reaches avdd (DR8)} 10 435 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 620 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 590 0 1 {name=p73 sig_type=std_logic lab=st}
C {lab_pin.sym} -80 620 0 0 {name=p74 sig_type=std_logic lab=vn}
C {lab_pin.sym} -40 650 0 1 {name=p75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 620 0 1 {name=p76 sig_type=std_logic lab=vss}
T {W/L = 2/1 at vn ~0.8 V: sinks uA against the
70 nA pull-up, st ~20 mV when running} 10 595 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 460 0 0 {name=MSP l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=p77 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 580 460 0 0 {name=p78 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 620 490 0 1 {name=p79 sig_type=std_logic lab=st}
C {lab_pin.sym} 620 460 0 1 {name=p80 sig_type=std_logic lab=avdd}
T {W/L = 0.5/100, gate at vnc: 70 nA once started (20..135 nA
over corners); at vnc = 0 (core off) it lifts st to avdd} 670 435 0 0 0.20 0.20 {}
