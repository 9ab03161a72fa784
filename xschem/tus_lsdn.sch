v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tus_lsdn: level shifter down, a (avdd) -> y = a (dvdd)} -400 -400 0 0 0.4 0.4 {}
T {hv inverter supplied from dvdd takes the avdd-level input; an lv inverter restores y = a.} -400 -360 0 0 0.25 0.25 {}
T {No static current: a = avdd turns the hv PMOS off (gate above its source), a = 0 turns the NMOS off.} -400 -330 0 0 0.25 0.25 {}
C {ipin.sym} -400 100 0 0 {name=p1 lab=a}
C {opin.sym} -400 130 0 0 {name=p2 lab=y}
C {iopin.sym} -400 160 0 0 {name=p3 lab=dvdd}
C {iopin.sym} -400 190 0 0 {name=p4 lab=avdd}
C {iopin.sym} -400 220 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p6 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 100 0 0 {name=p7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 130 0 1 {name=p8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=p9 sig_type=std_logic lab=vss}
T {hv input inverter on dvdd: nb = not a.
L = 0.6u: gate sees avdd, VGS rating at 3.6 V (DR8)} 70 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 100 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 70 0 1 {name=p10 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 400 100 0 0 {name=p11 sig_type=std_logic lab=a}
C {lab_pin.sym} 440 130 0 1 {name=p12 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 100 0 1 {name=p13 sig_type=std_logic lab=dvdd}
T {W = 4u: only VSG = dvdd (1.08 V) to pull nb up at slow_cold.
Gate at avdd turns it off hard (VGS > 0); L = 0.5u: gate sees avdd, VGS rating at 3.6 V (DR8)} 490 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=p14 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 820 100 0 0 {name=p15 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 130 0 1 {name=p16 sig_type=std_logic lab=y}
C {lab_pin.sym} 860 100 0 1 {name=p17 sig_type=std_logic lab=dvdd}
T {lv inverter y = not nb = a. nb swings 0..dvdd,
so no lv gate sees avdd.} 910 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 70 0 1 {name=p18 sig_type=std_logic lab=y}
C {lab_pin.sym} 1240 100 0 0 {name=p19 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1280 130 0 1 {name=p20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 100 0 1 {name=p21 sig_type=std_logic lab=vss}
T {W = 0.5u: drives one 1.2 V logic input.} 1330 60 0 0 0.2 0.2 {}
