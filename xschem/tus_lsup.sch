v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tus_lsup: level shifter up, a (dvdd) -> y = a, yb = not a (avdd)} -400 -400 0 0 0.4 0.4 {}
T {Cross-coupled hv PMOS latch pulled down by hv NMOS gated at dvdd levels; lv inverter at dvdd makes ab.} -400 -360 0 0 0.25 0.25 {}
T {No static current in either state. Delay < 20 ns at 1.08 V / slow_cold (benches/comp.sp, lsup_delay_ns).} -400 -330 0 0 0.25 0.25 {}
C {ipin.sym} -400 100 0 0 {name=p1 lab=a}
C {opin.sym} -400 130 0 0 {name=p2 lab=y}
C {opin.sym} -400 160 0 0 {name=p3 lab=yb}
C {iopin.sym} -400 190 0 0 {name=p4 lab=dvdd}
C {iopin.sym} -400 220 0 0 {name=p5 lab=avdd}
C {iopin.sym} -400 250 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p7 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -20 100 0 0 {name=p8 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 130 0 1 {name=p9 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 100 0 1 {name=p10 sig_type=std_logic lab=dvdd}
T {lv inverter at dvdd: ab = not a.
lv gates see only dvdd (<= 1.32 V).} 70 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 70 0 1 {name=p11 sig_type=std_logic lab=ab}
C {lab_pin.sym} 400 100 0 0 {name=p12 sig_type=std_logic lab=a}
C {lab_pin.sym} 440 130 0 1 {name=p13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 100 0 1 {name=p14 sig_type=std_logic lab=vss}
T {W = 0.5u: drives two small hv gates.} 490 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 100 0 0 {name=M3 l=0.6u w=5.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=p15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 100 0 0 {name=p16 sig_type=std_logic lab=a}
C {lab_pin.sym} 860 130 0 1 {name=p17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 100 0 1 {name=p18 sig_type=std_logic lab=vss}
T {Pull-down of n1 (n1 = not a). Drain sees avdd:
L = 0.6u, the hv rating's length at 3.6 V (DR8); W = 5.4u keeps
W/L = 9 against <= 25 uA of the long PMOS at VGS = 1.08 V.} 910 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 100 0 0 {name=M4 l=0.6u w=5.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 70 0 1 {name=p19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1240 100 0 0 {name=p20 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1280 130 0 1 {name=p21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 100 0 1 {name=p22 sig_type=std_logic lab=vss}
T {Pull-down of n2 (n2 = a); as M3.} 1330 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p23 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 260 0 0 {name=p24 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 290 0 1 {name=p25 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 260 0 1 {name=p26 sig_type=std_logic lab=avdd}
T {Cross-coupled pull-up. W/L = 0.5/2: weak, so the
NMOS wins at 1.08 V; rise ~ 50 fF * 3 V / 20 uA = 8 ns.} 70 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=p27 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 400 260 0 0 {name=p28 sig_type=std_logic lab=n1}
C {lab_pin.sym} 440 290 0 1 {name=p29 sig_type=std_logic lab=n2}
C {lab_pin.sym} 440 260 0 1 {name=p30 sig_type=std_logic lab=avdd}
T {As M5. No static current: one side always off.} 490 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=M7 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=p31 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 260 0 0 {name=p32 sig_type=std_logic lab=n1}
C {lab_pin.sym} 860 290 0 1 {name=p33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 260 0 1 {name=p34 sig_type=std_logic lab=vss}
T {Output inverter y = not n1 = a. L = 0.6u: gate sees avdd, VGS rating at 3.6 V (DR8)} 910 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=p35 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1240 260 0 0 {name=p36 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 290 0 1 {name=p37 sig_type=std_logic lab=y}
C {lab_pin.sym} 1280 260 0 1 {name=p38 sig_type=std_logic lab=avdd}
T {W = 2u: PMOS 2x for equal edges; drives ~0.1 pF in ~3 ns. L = 0.5u: gate sees avdd, VGS rating at 3.6 V (DR8)} 1330 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=M9 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=p39 sig_type=std_logic lab=yb}
C {lab_pin.sym} -20 420 0 0 {name=p40 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 450 0 1 {name=p41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=p42 sig_type=std_logic lab=vss}
T {Output inverter yb = not n2 = not a; equal load on n1, n2.} 70 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 420 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 390 0 1 {name=p43 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 400 420 0 0 {name=p44 sig_type=std_logic lab=n2}
C {lab_pin.sym} 440 450 0 1 {name=p45 sig_type=std_logic lab=yb}
C {lab_pin.sym} 440 420 0 1 {name=p46 sig_type=std_logic lab=avdd}
T {As M8.} 490 380 0 0 0.2 0.2 {}
