v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -1000 2500 -1000 {}
T {cislane_trimdac.sch} -40 -990 0 0 0.40 0.40 {}
T {6-bit binary NMOS offset trim current DAC} -40 -950 0 0 0.30 0.30 {}
L 4 -40 -900 2500 -900 {}
C {devices/ipin.sym} 0 -840 0 0 {name=p1 lab=trim0}
C {devices/ipin.sym} 0 -810 0 0 {name=p2 lab=trim1}
C {devices/ipin.sym} 0 -780 0 0 {name=p3 lab=trim2}
C {devices/ipin.sym} 0 -750 0 0 {name=p4 lab=trim3}
C {devices/ipin.sym} 0 -720 0 0 {name=p5 lab=trim4}
C {devices/ipin.sym} 0 -690 0 0 {name=p6 lab=trim5}
C {devices/iopin.sym} 0 -660 0 0 {name=p7 lab=outp}
C {devices/iopin.sym} 0 -630 0 0 {name=p8 lab=outn}
C {devices/iopin.sym} 0 -600 0 0 {name=p9 lab=idac}
C {devices/iopin.sym} 0 -570 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 0 -540 0 0 {name=p11 lab=vss}
L 4 280 -825 1200 -825 {}
T {Reference and cascode bias} 280 -860 0 0 0.30 0.30 {}
C {sg13g2_pr/rppd.sym} 320 -720 0 0 {name=R1 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -750 0 1 {name=l12 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 320 -690 0 1 {name=l13 sig_type=std_logic lab=vbn}
T {sets source VDS near 0.2 V} 360 -730 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -590 0 0 {name=M1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 -590 0 0 {name=l15 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l16 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l17 sig_type=std_logic lab=vss}
T {unit cascode replica} 410 -600 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -470 0 0 {name=M2 l=4u w=10.76u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l18 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 280 -470 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l21 sig_type=std_logic lab=vss}
T {narrower, units carry 1.13 Iref} 410 -480 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 700 -660 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -690 0 1 {name=l22 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 700 -630 0 1 {name=l23 sig_type=std_logic lab=vss}
T {keeps cascode gates quiet} 740 -670 0 0 0.20 0.20 {}
L 4 -20 -265 2500 -265 {}
T {Bit cells} -20 -300 0 0 0.30 0.30 {}
T {bit 0, 1 units} -20 -250 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l25 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l26 sig_type=std_logic lab=trimb0}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {complement} 110 -190 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l28 sig_type=std_logic lab=trimb0}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l29 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l31 sig_type=std_logic lab=vss}
T {complement} 110 -90 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 40 0 0 {name=l33 sig_type=std_logic lab=trimb0}
C {devices/lab_pin.sym} 20 70 0 1 {name=l34 sig_type=std_logic lab=trimd0}
C {devices/lab_pin.sym} 20 40 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {true, same delay} 110 30 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l36 sig_type=std_logic lab=trimd0}
C {devices/lab_pin.sym} -20 140 0 0 {name=l37 sig_type=std_logic lab=trimb0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 140 0 1 {name=l39 sig_type=std_logic lab=vss}
T {true, same delay} 110 130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 1 {name=l40 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 280 0 0 {name=l41 sig_type=std_logic lab=trimd0}
C {devices/lab_pin.sym} 20 310 0 1 {name=l42 sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} 20 280 0 1 {name=l43 sig_type=std_logic lab=vss}
T {switch, small drain} 110 270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 1 {name=l44 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 280 0 0 {name=l45 sig_type=std_logic lab=trimb0}
C {devices/lab_pin.sym} 220 310 0 1 {name=l46 sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} 220 280 0 1 {name=l47 sig_type=std_logic lab=vss}
T {switch, small drain} 310 270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M16 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l48 sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} 80 400 0 0 {name=l49 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 120 430 0 1 {name=l50 sig_type=std_logic lab=cs0}
C {devices/lab_pin.sym} 120 400 0 1 {name=l51 sig_type=std_logic lab=vss}
T {cascode, copies of M1} 210 390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=M17 l=4u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 490 0 1 {name=l52 sig_type=std_logic lab=cs0}
C {devices/lab_pin.sym} 80 520 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 550 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 520 0 1 {name=l55 sig_type=std_logic lab=vss}
T {unit source, 48 um2, saturated} 210 510 0 0 0.20 0.20 {}
T {bit 1, 2 units} 400 -250 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -180 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -210 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l57 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 440 -150 0 1 {name=l58 sig_type=std_logic lab=trimb1}
C {devices/lab_pin.sym} 440 -180 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {complement} 530 -190 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -80 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -110 0 1 {name=l60 sig_type=std_logic lab=trimb1}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l61 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l63 sig_type=std_logic lab=vss}
T {complement} 530 -90 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 40 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 10 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 40 0 0 {name=l65 sig_type=std_logic lab=trimb1}
C {devices/lab_pin.sym} 440 70 0 1 {name=l66 sig_type=std_logic lab=trimd1}
C {devices/lab_pin.sym} 440 40 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {true, same delay} 530 30 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 140 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 110 0 1 {name=l68 sig_type=std_logic lab=trimd1}
C {devices/lab_pin.sym} 400 140 0 0 {name=l69 sig_type=std_logic lab=trimb1}
C {devices/lab_pin.sym} 440 170 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 140 0 1 {name=l71 sig_type=std_logic lab=vss}
T {true, same delay} 530 130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 280 0 0 {name=M24 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 250 0 1 {name=l72 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 280 0 0 {name=l73 sig_type=std_logic lab=trimd1}
C {devices/lab_pin.sym} 440 310 0 1 {name=l74 sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 440 280 0 1 {name=l75 sig_type=std_logic lab=vss}
T {switch, small drain} 530 270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 280 0 0 {name=M25 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 250 0 1 {name=l76 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 600 280 0 0 {name=l77 sig_type=std_logic lab=trimb1}
C {devices/lab_pin.sym} 640 310 0 1 {name=l78 sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 640 280 0 1 {name=l79 sig_type=std_logic lab=vss}
T {switch, small drain} 730 270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M26 l=0.2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 1 {name=l80 sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 500 400 0 0 {name=l81 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 540 430 0 1 {name=l82 sig_type=std_logic lab=cs1}
C {devices/lab_pin.sym} 540 400 0 1 {name=l83 sig_type=std_logic lab=vss}
T {cascode, copies of M1} 630 390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=M27 l=4u w=12u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l84 sig_type=std_logic lab=cs1}
C {devices/lab_pin.sym} 500 520 0 0 {name=l85 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 540 550 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 520 0 1 {name=l87 sig_type=std_logic lab=vss}
T {unit source, 48 um2, saturated} 630 510 0 0 0.20 0.20 {}
T {bit 2, 4 units} 820 -250 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -180 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -210 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l89 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 860 -150 0 1 {name=l90 sig_type=std_logic lab=trimb2}
C {devices/lab_pin.sym} 860 -180 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {complement} 950 -190 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -80 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -110 0 1 {name=l92 sig_type=std_logic lab=trimb2}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l93 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -80 0 1 {name=l95 sig_type=std_logic lab=vss}
T {complement} 950 -90 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 40 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 10 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 40 0 0 {name=l97 sig_type=std_logic lab=trimb2}
C {devices/lab_pin.sym} 860 70 0 1 {name=l98 sig_type=std_logic lab=trimd2}
C {devices/lab_pin.sym} 860 40 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {true, same delay} 950 30 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 140 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 110 0 1 {name=l100 sig_type=std_logic lab=trimd2}
C {devices/lab_pin.sym} 820 140 0 0 {name=l101 sig_type=std_logic lab=trimb2}
C {devices/lab_pin.sym} 860 170 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 140 0 1 {name=l103 sig_type=std_logic lab=vss}
T {true, same delay} 950 130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 280 0 0 {name=M34 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 250 0 1 {name=l104 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 280 0 0 {name=l105 sig_type=std_logic lab=trimd2}
C {devices/lab_pin.sym} 860 310 0 1 {name=l106 sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 860 280 0 1 {name=l107 sig_type=std_logic lab=vss}
T {switch, small drain} 950 270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 280 0 0 {name=M35 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l108 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l109 sig_type=std_logic lab=trimb2}
C {devices/lab_pin.sym} 1060 310 0 1 {name=l110 sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 1060 280 0 1 {name=l111 sig_type=std_logic lab=vss}
T {switch, small drain} 1150 270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 400 0 0 {name=M36 l=0.2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 1 {name=l112 sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 920 400 0 0 {name=l113 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 960 430 0 1 {name=l114 sig_type=std_logic lab=cs2}
C {devices/lab_pin.sym} 960 400 0 1 {name=l115 sig_type=std_logic lab=vss}
T {cascode, copies of M1} 1050 390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 520 0 0 {name=M37 l=4u w=12u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 490 0 1 {name=l116 sig_type=std_logic lab=cs2}
C {devices/lab_pin.sym} 920 520 0 0 {name=l117 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 960 550 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 520 0 1 {name=l119 sig_type=std_logic lab=vss}
T {unit source, 48 um2, saturated} 1050 510 0 0 0.20 0.20 {}
T {bit 3, 8 units} 1240 -250 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -180 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -210 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 -180 0 0 {name=l121 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1280 -150 0 1 {name=l122 sig_type=std_logic lab=trimb3}
C {devices/lab_pin.sym} 1280 -180 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {complement} 1370 -190 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -80 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -110 0 1 {name=l124 sig_type=std_logic lab=trimb3}
C {devices/lab_pin.sym} 1240 -80 0 0 {name=l125 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1280 -50 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -80 0 1 {name=l127 sig_type=std_logic lab=vss}
T {complement} 1370 -90 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 40 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 10 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 40 0 0 {name=l129 sig_type=std_logic lab=trimb3}
C {devices/lab_pin.sym} 1280 70 0 1 {name=l130 sig_type=std_logic lab=trimd3}
C {devices/lab_pin.sym} 1280 40 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {true, same delay} 1370 30 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 140 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 110 0 1 {name=l132 sig_type=std_logic lab=trimd3}
C {devices/lab_pin.sym} 1240 140 0 0 {name=l133 sig_type=std_logic lab=trimb3}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 140 0 1 {name=l135 sig_type=std_logic lab=vss}
T {true, same delay} 1370 130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 280 0 0 {name=M44 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l136 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1240 280 0 0 {name=l137 sig_type=std_logic lab=trimd3}
C {devices/lab_pin.sym} 1280 310 0 1 {name=l138 sig_type=std_logic lab=sw3}
C {devices/lab_pin.sym} 1280 280 0 1 {name=l139 sig_type=std_logic lab=vss}
T {switch, small drain} 1370 270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 280 0 0 {name=M45 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l140 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1440 280 0 0 {name=l141 sig_type=std_logic lab=trimb3}
C {devices/lab_pin.sym} 1480 310 0 1 {name=l142 sig_type=std_logic lab=sw3}
C {devices/lab_pin.sym} 1480 280 0 1 {name=l143 sig_type=std_logic lab=vss}
T {switch, small drain} 1570 270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 400 0 0 {name=M46 l=0.2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 370 0 1 {name=l144 sig_type=std_logic lab=sw3}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l145 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l146 sig_type=std_logic lab=cs3}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l147 sig_type=std_logic lab=vss}
T {cascode, copies of M1} 1470 390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 520 0 0 {name=M47 l=4u w=12u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l148 sig_type=std_logic lab=cs3}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l149 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1380 550 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 520 0 1 {name=l151 sig_type=std_logic lab=vss}
T {unit source, 48 um2, saturated} 1470 510 0 0 0.20 0.20 {}
T {bit 4, 16 units} 1660 -250 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -180 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -210 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -180 0 0 {name=l153 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1700 -150 0 1 {name=l154 sig_type=std_logic lab=trimb4}
C {devices/lab_pin.sym} 1700 -180 0 1 {name=l155 sig_type=std_logic lab=vdd}
T {complement} 1790 -190 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -80 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -110 0 1 {name=l156 sig_type=std_logic lab=trimb4}
C {devices/lab_pin.sym} 1660 -80 0 0 {name=l157 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1700 -50 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 -80 0 1 {name=l159 sig_type=std_logic lab=vss}
T {complement} 1790 -90 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 40 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 10 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 40 0 0 {name=l161 sig_type=std_logic lab=trimb4}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l162 sig_type=std_logic lab=trimd4}
C {devices/lab_pin.sym} 1700 40 0 1 {name=l163 sig_type=std_logic lab=vdd}
T {true, same delay} 1790 30 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 140 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 110 0 1 {name=l164 sig_type=std_logic lab=trimd4}
C {devices/lab_pin.sym} 1660 140 0 0 {name=l165 sig_type=std_logic lab=trimb4}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l167 sig_type=std_logic lab=vss}
T {true, same delay} 1790 130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 280 0 0 {name=M54 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l168 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1660 280 0 0 {name=l169 sig_type=std_logic lab=trimd4}
C {devices/lab_pin.sym} 1700 310 0 1 {name=l170 sig_type=std_logic lab=sw4}
C {devices/lab_pin.sym} 1700 280 0 1 {name=l171 sig_type=std_logic lab=vss}
T {switch, small drain} 1790 270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 280 0 0 {name=M55 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 250 0 1 {name=l172 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1860 280 0 0 {name=l173 sig_type=std_logic lab=trimb4}
C {devices/lab_pin.sym} 1900 310 0 1 {name=l174 sig_type=std_logic lab=sw4}
C {devices/lab_pin.sym} 1900 280 0 1 {name=l175 sig_type=std_logic lab=vss}
T {switch, small drain} 1990 270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 400 0 0 {name=M56 l=0.2u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l176 sig_type=std_logic lab=sw4}
C {devices/lab_pin.sym} 1760 400 0 0 {name=l177 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l178 sig_type=std_logic lab=cs4}
C {devices/lab_pin.sym} 1800 400 0 1 {name=l179 sig_type=std_logic lab=vss}
T {cascode, copies of M1} 1890 390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 520 0 0 {name=M57 l=4u w=12u ng=4 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 490 0 1 {name=l180 sig_type=std_logic lab=cs4}
C {devices/lab_pin.sym} 1760 520 0 0 {name=l181 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1800 550 0 1 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 520 0 1 {name=l183 sig_type=std_logic lab=vss}
T {unit source, 48 um2, saturated} 1890 510 0 0 0.20 0.20 {}
T {bit 5, 32 units} 2080 -250 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -180 0 0 {name=M60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -210 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -180 0 0 {name=l185 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l186 sig_type=std_logic lab=trimb5}
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l187 sig_type=std_logic lab=vdd}
T {complement} 2210 -190 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -80 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -110 0 1 {name=l188 sig_type=std_logic lab=trimb5}
C {devices/lab_pin.sym} 2080 -80 0 0 {name=l189 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -80 0 1 {name=l191 sig_type=std_logic lab=vss}
T {complement} 2210 -90 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 40 0 0 {name=M62 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 10 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 40 0 0 {name=l193 sig_type=std_logic lab=trimb5}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l194 sig_type=std_logic lab=trimd5}
C {devices/lab_pin.sym} 2120 40 0 1 {name=l195 sig_type=std_logic lab=vdd}
T {true, same delay} 2210 30 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 140 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 110 0 1 {name=l196 sig_type=std_logic lab=trimd5}
C {devices/lab_pin.sym} 2080 140 0 0 {name=l197 sig_type=std_logic lab=trimb5}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 140 0 1 {name=l199 sig_type=std_logic lab=vss}
T {true, same delay} 2210 130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 280 0 0 {name=M64 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l200 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l201 sig_type=std_logic lab=trimd5}
C {devices/lab_pin.sym} 2120 310 0 1 {name=l202 sig_type=std_logic lab=sw5}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l203 sig_type=std_logic lab=vss}
T {switch, small drain} 2210 270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 280 0 0 {name=M65 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 250 0 1 {name=l204 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2280 280 0 0 {name=l205 sig_type=std_logic lab=trimb5}
C {devices/lab_pin.sym} 2320 310 0 1 {name=l206 sig_type=std_logic lab=sw5}
C {devices/lab_pin.sym} 2320 280 0 1 {name=l207 sig_type=std_logic lab=vss}
T {switch, small drain} 2410 270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=M66 l=0.2u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l208 sig_type=std_logic lab=sw5}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l209 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l210 sig_type=std_logic lab=cs5}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l211 sig_type=std_logic lab=vss}
T {cascode, copies of M1} 2310 390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 520 0 0 {name=M67 l=4u w=12u ng=4 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 490 0 1 {name=l212 sig_type=std_logic lab=cs5}
C {devices/lab_pin.sym} 2180 520 0 0 {name=l213 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2220 550 0 1 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 520 0 1 {name=l215 sig_type=std_logic lab=vss}
T {unit source, 48 um2, saturated} 2310 510 0 0 0.20 0.20 {}
