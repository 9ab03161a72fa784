v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Every gate may see the full supply: NMOS L >= 0.6u, PMOS L >= 0.5u everywhere (DR8).} -400 -560 0 0 0.22 0.22 {}
C {ipin.sym} -380 -360 0 0 {name=p1 lab=trimh5}
C {ipin.sym} -380 -330 0 0 {name=p2 lab=trimh4}
C {ipin.sym} -380 -300 0 0 {name=p3 lab=trimh3}
C {ipin.sym} -380 -270 0 0 {name=p4 lab=trimh2}
C {ipin.sym} -380 -240 0 0 {name=p5 lab=trimh1}
C {ipin.sym} -380 -210 0 0 {name=p6 lab=trimh0}
C {ipin.sym} -380 -180 0 0 {name=p7 lab=trimhb5}
C {ipin.sym} -380 -150 0 0 {name=p8 lab=trimhb4}
C {ipin.sym} -380 -120 0 0 {name=p9 lab=trimhb3}
C {ipin.sym} -380 -90 0 0 {name=p10 lab=trimhb2}
C {ipin.sym} -380 -60 0 0 {name=p11 lab=trimhb1}
C {ipin.sym} -380 -30 0 0 {name=p12 lab=trimhb0}
C {iopin.sym} -380 0 0 0 {name=p13 lab=iop}
C {iopin.sym} -380 30 0 0 {name=p14 lab=ion}
C {ipin.sym} -380 60 0 0 {name=p15 lab=vcm}
C {iopin.sym} -380 90 0 0 {name=p16 lab=ib}
C {iopin.sym} -380 120 0 0 {name=p17 lab=avdd}
C {iopin.sym} -380 150 0 0 {name=p18 lab=vss}
T {bias: ib is the diode of tus_bias's ibd (0.22 uA at tt); its gate is also the cascode gate} -100 -400 0 0 0.30 0.30 {}
T {cell about 2.4 uA at tt: outputs 1.2, M0 0.61, ib 0.22, amplifier 0.33} -100 -370 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -300 0 0 {name=MIB l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -330 0 1 {name=p19 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -80 -300 0 0 {name=p20 sig_type=std_logic lab=ib}
C {lab_pin.sym} -40 -270 0 1 {name=p21 sig_type=std_logic lab=ib}
C {lab_pin.sym} -40 -300 0 1 {name=p22 sig_type=std_logic lab=avdd}
T {W/L = 1/20, strongly inverted: VSG ~ 1.25 V (tt), ~0.4 V more
than a cascode's, so the units keep VSD ~ 0.4 V} 10 -325 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -140 0 0 {name=MPB l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -170 0 1 {name=p23 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -80 -140 0 0 {name=p24 sig_type=std_logic lab=ib}
C {lab_pin.sym} -40 -110 0 1 {name=p25 sig_type=std_logic lab=vnt}
C {lab_pin.sym} -40 -140 0 1 {name=p26 sig_type=std_logic lab=avdd}
T {half of MIB: 0.11 uA into MND} 10 -165 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 20 0 0 {name=MND l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -10 0 1 {name=p27 sig_type=std_logic lab=vnt}
C {lab_pin.sym} -80 20 0 0 {name=p28 sig_type=std_logic lab=vnt}
C {lab_pin.sym} -40 50 0 1 {name=p29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 20 0 1 {name=p30 sig_type=std_logic lab=vss}
T {NMOS diode for the tail} 10 -5 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 180 0 0 {name=MT l=10u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 150 0 1 {name=p31 sig_type=std_logic lab=vt}
C {lab_pin.sym} -80 180 0 0 {name=p32 sig_type=std_logic lab=vnt}
C {lab_pin.sym} -40 210 0 1 {name=p33 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 180 0 1 {name=p34 sig_type=std_logic lab=vss}
T {tail, 2 x MND: 0.22 uA} 10 155 0 0 0.20 0.20 {}
T {amplifier: holds vr at vcm (NMOS pair, vcm = 1.5 V; output near avdd - 1 V)} 560 -400 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 20 0 0 {name=MA l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -10 0 1 {name=p35 sig_type=std_logic lab=da}
C {lab_pin.sym} 580 20 0 0 {name=p36 sig_type=std_logic lab=vr}
C {lab_pin.sym} 620 50 0 1 {name=p37 sig_type=std_logic lab=vt}
C {lab_pin.sym} 620 20 0 1 {name=p38 sig_type=std_logic lab=vss}
T {+ input (vr): L = 20u keeps gm low (loop
crossover below the vr pole), offset << 1 %} 670 -5 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 20 0 0 {name=MB l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -10 0 1 {name=p39 sig_type=std_logic lab=vg}
C {lab_pin.sym} 980 20 0 0 {name=p40 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020 50 0 1 {name=p41 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1020 20 0 1 {name=p42 sig_type=std_logic lab=vss}
T {- input (vcm): gate only, no DC current} 1070 -5 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MLA l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=p43 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 580 -200 0 0 {name=p44 sig_type=std_logic lab=da}
C {lab_pin.sym} 620 -170 0 1 {name=p45 sig_type=std_logic lab=da}
C {lab_pin.sym} 620 -200 0 1 {name=p46 sig_type=std_logic lab=avdd}
T {mirror load} 670 -225 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MLB l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=p47 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 -200 0 0 {name=p48 sig_type=std_logic lab=da}
C {lab_pin.sym} 1020 -170 0 1 {name=p49 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1020 -200 0 1 {name=p50 sig_type=std_logic lab=avdd}
T {mirror load; vg is the output} 1070 -225 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CC model=cap_cmim w=60u l=60u m=2 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=p51 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1000 230 0 1 {name=p52 sig_type=std_logic lab=avdd}
T {10.8 pF (2 x 60u x 60u), vg to avdd: dominant pole of the loop; 5.4 pF left 26 % overshoot at slow_cold once R1 was 320 um
(step overshoot 8 % tt, 9 % slow_cold, 8 % fast_hot, benches/dacloop.sp); to avdd,
so vg follows supply ripple} 1070 175 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=M0 l=20u w=32u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=p53 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1380 -200 0 0 {name=p54 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1420 -170 0 1 {name=p55 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1420 -200 0 1 {name=p56 sig_type=std_logic lab=avdd}
T {32 unit fingers: I_ref = 32 I_u = vcm/R1 = 0.58 uA at tt;
each unit finger of MU0..MU5 mirrors 1/32 of it} 1470 -225 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -40 0 0 {name=M0C l=2u w=32u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 1 {name=p57 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1380 -40 0 0 {name=p58 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1420 -10 0 1 {name=p59 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1420 -40 0 1 {name=p60 sig_type=std_logic lab=avdd}
T {cascode as on the bits: M0 sees the units' VSD} 1470 -65 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1420 150 0 0 {name=R1 w=0.5u l=336u model=rppd body=vss spiceprefix=X b=14 m=1}
C {lab_pin.sym} 1420 120 0 1 {name=p61 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1420 180 0 1 {name=p62 sig_type=std_logic lab=vss}
T {rppd 0.5/336 with 14 folds = 2.57 MOhm:
I_u = vcm/(32 R1) = 18.2 nA; I_u ~ 1/R1, set by R1 alone
of the constant-gm resistor's type (rppd, DR2): 1.0 mV a step at the
drawn filter's output, whose right-plate wiring raises the offset gain
from 2.42 by about 7 %; 0.95 mV at 2.42 (a first cut of 204.5 um gave
1.57 mV, 320 um 1.05-1.09 mV on the drawn INT1).
w = 0.5u as the bias resistor's, so width variation cancels in the step.
1 um wide it carries twice the plate capacitance and the loop rang (27 % overshoot)} 1490 45 0 0 0.20 0.20 {}
T {bits: unit fingers MU (1/20), cascodes MUC (1/2), steering switches (gate low = on)} 1900 -400 0 0 0.30 0.30 {}
T {Bit k high: 2^k I_u into iop; low: into ion. I(iop) - I(ion) = (2c - 63) I_u, I(iop) + I(ion) = 63 I_u, c = sum trimh<k> 2^k.
Unit finger W/L = 1/20: sigma(I_u)/I_u ~ 1 %; at 30 nA the 31-to-32 step's sigma was 0.084 LSB (16 mismatch samples, tt).} 1900 -370 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -280 0 0 {name=MU0 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -310 0 1 {name=p63 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1920 -280 0 0 {name=p64 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1960 -250 0 1 {name=p65 sig_type=std_logic lab=u0}
C {lab_pin.sym} 1960 -280 0 1 {name=p66 sig_type=std_logic lab=avdd}
T {1 unit finger: 18.2 nA} 2010 -305 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -120 0 0 {name=MUC0 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -150 0 1 {name=p67 sig_type=std_logic lab=u0}
C {lab_pin.sym} 1920 -120 0 0 {name=p68 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1960 -90 0 1 {name=p69 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1960 -120 0 1 {name=p70 sig_type=std_logic lab=avdd}
T {cascode, 1 finger} 2010 -145 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 60 0 0 {name=MSP0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 30 0 1 {name=p71 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1820 60 0 0 {name=p72 sig_type=std_logic lab=trimhb0}
C {lab_pin.sym} 1860 90 0 1 {name=p73 sig_type=std_logic lab=iop}
C {lab_pin.sym} 1860 60 0 1 {name=p74 sig_type=std_logic lab=avdd}
T {on when trimh0 = 1} 1910 35 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 60 0 0 {name=MSN0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=p75 sig_type=std_logic lab=c0}
C {lab_pin.sym} 2060 60 0 0 {name=p76 sig_type=std_logic lab=trimh0}
C {lab_pin.sym} 2100 90 0 1 {name=p77 sig_type=std_logic lab=ion}
C {lab_pin.sym} 2100 60 0 1 {name=p78 sig_type=std_logic lab=avdd}
T {on when trimh0 = 0} 2150 35 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -280 0 0 {name=MU1 l=20u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -310 0 1 {name=p79 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2440 -280 0 0 {name=p80 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2480 -250 0 1 {name=p81 sig_type=std_logic lab=u1}
C {lab_pin.sym} 2480 -280 0 1 {name=p82 sig_type=std_logic lab=avdd}
T {2 unit fingers: 36 nA} 2530 -305 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -120 0 0 {name=MUC1 l=2u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -150 0 1 {name=p83 sig_type=std_logic lab=u1}
C {lab_pin.sym} 2440 -120 0 0 {name=p84 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2480 -90 0 1 {name=p85 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2480 -120 0 1 {name=p86 sig_type=std_logic lab=avdd}
T {cascode, 2 fingers} 2530 -145 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 60 0 0 {name=MSP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 30 0 1 {name=p87 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2340 60 0 0 {name=p88 sig_type=std_logic lab=trimhb1}
C {lab_pin.sym} 2380 90 0 1 {name=p89 sig_type=std_logic lab=iop}
C {lab_pin.sym} 2380 60 0 1 {name=p90 sig_type=std_logic lab=avdd}
T {on when trimh1 = 1} 2430 35 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 60 0 0 {name=MSN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=p91 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2580 60 0 0 {name=p92 sig_type=std_logic lab=trimh1}
C {lab_pin.sym} 2620 90 0 1 {name=p93 sig_type=std_logic lab=ion}
C {lab_pin.sym} 2620 60 0 1 {name=p94 sig_type=std_logic lab=avdd}
T {on when trimh1 = 0} 2670 35 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 -280 0 0 {name=MU2 l=20u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3000 -310 0 1 {name=p95 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2960 -280 0 0 {name=p96 sig_type=std_logic lab=vg}
C {lab_pin.sym} 3000 -250 0 1 {name=p97 sig_type=std_logic lab=u2}
C {lab_pin.sym} 3000 -280 0 1 {name=p98 sig_type=std_logic lab=avdd}
T {4 unit fingers: 73 nA} 3050 -305 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 -120 0 0 {name=MUC2 l=2u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3000 -150 0 1 {name=p99 sig_type=std_logic lab=u2}
C {lab_pin.sym} 2960 -120 0 0 {name=p100 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3000 -90 0 1 {name=p101 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3000 -120 0 1 {name=p102 sig_type=std_logic lab=avdd}
T {cascode, 4 fingers} 3050 -145 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 60 0 0 {name=MSP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 30 0 1 {name=p103 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2860 60 0 0 {name=p104 sig_type=std_logic lab=trimhb2}
C {lab_pin.sym} 2900 90 0 1 {name=p105 sig_type=std_logic lab=iop}
C {lab_pin.sym} 2900 60 0 1 {name=p106 sig_type=std_logic lab=avdd}
T {on when trimh2 = 1} 2950 35 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 60 0 0 {name=MSN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 30 0 1 {name=p107 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3100 60 0 0 {name=p108 sig_type=std_logic lab=trimh2}
C {lab_pin.sym} 3140 90 0 1 {name=p109 sig_type=std_logic lab=ion}
C {lab_pin.sym} 3140 60 0 1 {name=p110 sig_type=std_logic lab=avdd}
T {on when trimh2 = 0} 3190 35 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -280 0 0 {name=MU3 l=20u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -310 0 1 {name=p111 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3480 -280 0 0 {name=p112 sig_type=std_logic lab=vg}
C {lab_pin.sym} 3520 -250 0 1 {name=p113 sig_type=std_logic lab=u3}
C {lab_pin.sym} 3520 -280 0 1 {name=p114 sig_type=std_logic lab=avdd}
T {8 unit fingers: 146 nA} 3570 -305 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -120 0 0 {name=MUC3 l=2u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -150 0 1 {name=p115 sig_type=std_logic lab=u3}
C {lab_pin.sym} 3480 -120 0 0 {name=p116 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3520 -90 0 1 {name=p117 sig_type=std_logic lab=c3}
C {lab_pin.sym} 3520 -120 0 1 {name=p118 sig_type=std_logic lab=avdd}
T {cascode, 8 fingers} 3570 -145 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 60 0 0 {name=MSP3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 30 0 1 {name=p119 sig_type=std_logic lab=c3}
C {lab_pin.sym} 3380 60 0 0 {name=p120 sig_type=std_logic lab=trimhb3}
C {lab_pin.sym} 3420 90 0 1 {name=p121 sig_type=std_logic lab=iop}
C {lab_pin.sym} 3420 60 0 1 {name=p122 sig_type=std_logic lab=avdd}
T {on when trimh3 = 1} 3470 35 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 60 0 0 {name=MSN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 30 0 1 {name=p123 sig_type=std_logic lab=c3}
C {lab_pin.sym} 3620 60 0 0 {name=p124 sig_type=std_logic lab=trimh3}
C {lab_pin.sym} 3660 90 0 1 {name=p125 sig_type=std_logic lab=ion}
C {lab_pin.sym} 3660 60 0 1 {name=p126 sig_type=std_logic lab=avdd}
T {on when trimh3 = 0} 3710 35 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4020 -280 0 0 {name=MU4 l=20u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4040 -310 0 1 {name=p127 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4000 -280 0 0 {name=p128 sig_type=std_logic lab=vg}
C {lab_pin.sym} 4040 -250 0 1 {name=p129 sig_type=std_logic lab=u4}
C {lab_pin.sym} 4040 -280 0 1 {name=p130 sig_type=std_logic lab=avdd}
T {16 unit fingers: 292 nA} 4090 -305 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4020 -120 0 0 {name=MUC4 l=2u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4040 -150 0 1 {name=p131 sig_type=std_logic lab=u4}
C {lab_pin.sym} 4000 -120 0 0 {name=p132 sig_type=std_logic lab=ib}
C {lab_pin.sym} 4040 -90 0 1 {name=p133 sig_type=std_logic lab=c4}
C {lab_pin.sym} 4040 -120 0 1 {name=p134 sig_type=std_logic lab=avdd}
T {cascode, 16 fingers} 4090 -145 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 60 0 0 {name=MSP4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 30 0 1 {name=p135 sig_type=std_logic lab=c4}
C {lab_pin.sym} 3900 60 0 0 {name=p136 sig_type=std_logic lab=trimhb4}
C {lab_pin.sym} 3940 90 0 1 {name=p137 sig_type=std_logic lab=iop}
C {lab_pin.sym} 3940 60 0 1 {name=p138 sig_type=std_logic lab=avdd}
T {on when trimh4 = 1} 3990 35 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 60 0 0 {name=MSN4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 30 0 1 {name=p139 sig_type=std_logic lab=c4}
C {lab_pin.sym} 4140 60 0 0 {name=p140 sig_type=std_logic lab=trimh4}
C {lab_pin.sym} 4180 90 0 1 {name=p141 sig_type=std_logic lab=ion}
C {lab_pin.sym} 4180 60 0 1 {name=p142 sig_type=std_logic lab=avdd}
T {on when trimh4 = 0} 4230 35 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4540 -280 0 0 {name=MU5 l=20u w=32u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4560 -310 0 1 {name=p143 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4520 -280 0 0 {name=p144 sig_type=std_logic lab=vg}
C {lab_pin.sym} 4560 -250 0 1 {name=p145 sig_type=std_logic lab=u5}
C {lab_pin.sym} 4560 -280 0 1 {name=p146 sig_type=std_logic lab=avdd}
T {32 unit fingers: 584 nA} 4610 -305 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4540 -120 0 0 {name=MUC5 l=2u w=32u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4560 -150 0 1 {name=p147 sig_type=std_logic lab=u5}
C {lab_pin.sym} 4520 -120 0 0 {name=p148 sig_type=std_logic lab=ib}
C {lab_pin.sym} 4560 -90 0 1 {name=p149 sig_type=std_logic lab=c5}
C {lab_pin.sym} 4560 -120 0 1 {name=p150 sig_type=std_logic lab=avdd}
T {cascode, 32 fingers} 4610 -145 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4440 60 0 0 {name=MSP5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4460 30 0 1 {name=p151 sig_type=std_logic lab=c5}
C {lab_pin.sym} 4420 60 0 0 {name=p152 sig_type=std_logic lab=trimhb5}
C {lab_pin.sym} 4460 90 0 1 {name=p153 sig_type=std_logic lab=iop}
C {lab_pin.sym} 4460 60 0 1 {name=p154 sig_type=std_logic lab=avdd}
T {on when trimh5 = 1} 4510 35 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4680 60 0 0 {name=MSN5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4700 30 0 1 {name=p155 sig_type=std_logic lab=c5}
C {lab_pin.sym} 4660 60 0 0 {name=p156 sig_type=std_logic lab=trimh5}
C {lab_pin.sym} 4700 90 0 1 {name=p157 sig_type=std_logic lab=ion}
C {lab_pin.sym} 4700 60 0 1 {name=p158 sig_type=std_logic lab=avdd}
T {on when trimh5 = 0} 4750 35 0 0 0.20 0.20 {}
T {switches: L = 0.5u (DR8, gates at 0 / avdd), W = 1u: in triode, they only steer; the cascodes set the current} 1900 200 0 0 0.25 0.25 {}
