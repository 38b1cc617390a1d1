v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------
cislane_buffer.sch   Linearized emitter follower pair
----------------------------------------------------------} -400 -780 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=repp}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=repn}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=holdp}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=holdn}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -400 -330 0 0 {name=p10 lab=vb2}
C {devices/iopin.sym} -400 -300 0 0 {name=p11 lab=vcca}
C {devices/iopin.sym} -400 -270 0 0 {name=p12 lab=vss}
T {Side p} 0 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rpc w=10u l=1.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vcca}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=colp}
T {Rc 41 ohm: 0.14 V at 3.45 mA keeps VCE(Q1) under 1.5 V at fast_cold} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=Cpd model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 0 {name=l3 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} 0 180 0 0 {name=l4 sig_type=std_logic lab=vss}
T {0.9 pF holds the collector at RF} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=Qp1_0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 270 0 0 {name=l5 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} 180 300 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 330 0 0 {name=l7 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 300 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 300 0 0 {name=Qp1_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 270 0 0 {name=l9 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} 300 300 0 0 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 340 330 0 0 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 340 300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 300 0 0 {name=Qp1_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 460 270 0 0 {name=l13 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} 420 300 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 460 330 0 0 {name=l15 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 460 300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 300 0 0 {name=Qp1_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 270 0 0 {name=l17 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} 540 300 0 0 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 580 330 0 0 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 580 300 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 300 0 0 {name=Qp1_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 700 270 0 0 {name=l21 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} 660 300 0 0 {name=l22 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 700 330 0 0 {name=l23 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=Qp1_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 270 0 0 {name=l25 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 820 330 0 0 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 300 0 0 {name=Qp1_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 940 270 0 0 {name=l29 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} 900 300 0 0 {name=l30 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 940 330 0 0 {name=l31 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 940 300 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 300 0 0 {name=Qp1_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l33 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l34 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l35 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1160 300 0 0 {name=Qp1_8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1180 270 0 0 {name=l37 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l38 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1180 330 0 0 {name=l39 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 300 0 0 {name=Qp1_9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l41 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l42 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l43 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {Q1: ten separate units at 0.35 mA each, so each draws its own area mismatch} 200 370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 500 0 0 {name=Qp2 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 220 470 0 0 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 500 0 0 {name=l46 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 220 530 0 0 {name=l47 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 220 500 0 0 {name=l48 sig_type=std_logic lab=vss}
T {Q2: four units at 0.6 mA, VCE of 0.2 V at the trough} 240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=Cpr model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 0 {name=l49 sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} 500 530 0 0 {name=l50 sig_type=std_logic lab=emitp}
T {Cr: same unit as Cs, so the injected current tracks the sampling load} 530 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 650 0 0 {name=Mp1 l=0.5u w=600u ng=150 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 620 0 0 {name=l51 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 180 650 0 0 {name=l52 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 680 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 650 0 0 {name=l54 sig_type=std_logic lab=vss}
T {M1: 150 sink units of 4 um fingers (2.5 mA), five times the peak replica current, low density for 0.15 V of VDS} 240 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 650 0 0 {name=Mp3 l=0.5u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 620 0 0 {name=l55 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 680 650 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 680 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 650 0 0 {name=l58 sig_type=std_logic lab=vss}
T {M3: 30 sink units of 4 um fingers (0.65 mA), the rest of the follower bias} 740 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 500 0 0 {name=Cps model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l59 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l60 sig_type=std_logic lab=vss}
T {Cs: 400 fF, kT/C of 144 uVrms differential} 1130 480 0 0 0.2 0.2 {}
T {Side n} 0 640 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=Rnc w=10u l=1.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l61 sig_type=std_logic lab=vcca}
C {devices/lab_pin.sym} 0 830 0 0 {name=l62 sig_type=std_logic lab=coln}
T {Rc 41 ohm: 0.14 V at 3.45 mA keeps VCE(Q1) under 1.5 V at fast_cold} 30 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 950 0 0 {name=Cnd model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 920 0 0 {name=l63 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 0 980 0 0 {name=l64 sig_type=std_logic lab=vss}
T {0.9 pF holds the collector at RF} 30 930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1100 0 0 {name=Qn1_0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l65 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l66 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l67 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1100 0 0 {name=Qn1_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l69 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l70 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 340 1130 0 0 {name=l71 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 1100 0 0 {name=Qn1_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 460 1070 0 0 {name=l73 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l74 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 460 1130 0 0 {name=l75 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 460 1100 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 1100 0 0 {name=Qn1_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 1070 0 0 {name=l77 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l78 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 580 1130 0 0 {name=l79 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 1100 0 0 {name=Qn1_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 700 1070 0 0 {name=l81 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l82 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 700 1130 0 0 {name=l83 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1100 0 0 {name=Qn1_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l85 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l86 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l87 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 1100 0 0 {name=Qn1_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 940 1070 0 0 {name=l89 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 900 1100 0 0 {name=l90 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 940 1130 0 0 {name=l91 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 1100 0 0 {name=Qn1_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1060 1070 0 0 {name=l93 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l94 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1060 1130 0 0 {name=l95 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1160 1100 0 0 {name=Qn1_8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1180 1070 0 0 {name=l97 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 1140 1100 0 0 {name=l98 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1180 1130 0 0 {name=l99 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 1100 0 0 {name=Qn1_9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l101 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l102 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1300 1130 0 0 {name=l103 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1300 1100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {Q1: ten separate units at 0.35 mA each, so each draws its own area mismatch} 200 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1300 0 0 {name=Qn2 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l105 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l106 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l107 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l108 sig_type=std_logic lab=vss}
T {Q2: four units at 0.6 mA, VCE of 0.2 V at the trough} 240 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1300 0 0 {name=Cnr model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1270 0 0 {name=l109 sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 500 1330 0 0 {name=l110 sig_type=std_logic lab=emitn}
T {Cr: same unit as Cs, so the injected current tracks the sampling load} 530 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1450 0 0 {name=Mn1 l=0.5u w=600u ng=150 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1420 0 0 {name=l111 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 180 1450 0 0 {name=l112 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 1480 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1450 0 0 {name=l114 sig_type=std_logic lab=vss}
T {M1: 150 sink units of 4 um fingers (2.5 mA), five times the peak replica current, low density for 0.15 V of VDS} 240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1450 0 0 {name=Mn3 l=0.5u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1420 0 0 {name=l115 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 680 1450 0 0 {name=l116 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 1480 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1450 0 0 {name=l118 sig_type=std_logic lab=vss}
T {M3: 30 sink units of 4 um fingers (0.65 mA), the rest of the follower bias} 740 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1300 0 0 {name=Cns model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1270 0 0 {name=l119 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1100 1330 0 0 {name=l120 sig_type=std_logic lab=vss}
T {Cs: 400 fF, kT/C of 144 uVrms differential} 1130 1280 0 0 0.2 0.2 {}
