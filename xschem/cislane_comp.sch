v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -1000 2000 -1000 {}
T {cislane_comp.sch} -40 -990 0 0 0.40 0.40 {}
T {PMOS-input double-tail comparator with swap switches} -40 -950 0 0 0.30 0.30 {}
L 4 -40 -900 2000 -900 {}
C {devices/ipin.sym} 0 -840 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 -810 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 0 -780 0 0 {name=p3 lab=clkc}
C {devices/ipin.sym} 0 -750 0 0 {name=p4 lab=test}
C {devices/ipin.sym} 0 -720 0 0 {name=p5 lab=swap}
C {devices/opin.sym} 0 -690 0 0 {name=p6 lab=cmp}
C {devices/iopin.sym} 0 -660 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -630 0 0 {name=p8 lab=vss}
L 4 280 -825 1500 -825 {}
T {Swap control} 280 -860 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -740 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -740 0 0 {name=l10 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l11 sig_type=std_logic lab=swapb}
C {devices/lab_pin.sym} 320 -740 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {minimum logic} 410 -750 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -640 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l13 sig_type=std_logic lab=swapb}
C {devices/lab_pin.sym} 280 -640 0 0 {name=l14 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 320 -610 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -640 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum logic} 410 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -740 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -740 0 0 {name=l18 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} 620 -710 0 1 {name=l19 sig_type=std_logic lab=strb}
C {devices/lab_pin.sym} 620 -740 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {nand, minimum logic} 710 -750 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -640 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -640 0 0 {name=l22 sig_type=std_logic lab=swapb}
C {devices/lab_pin.sym} 620 -610 0 1 {name=l23 sig_type=std_logic lab=strb}
C {devices/lab_pin.sym} 620 -640 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {nand, minimum logic} 710 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -540 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l25 sig_type=std_logic lab=strb}
C {devices/lab_pin.sym} 580 -540 0 0 {name=l26 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} 620 -510 0 1 {name=l27 sig_type=std_logic lab=nst}
C {devices/lab_pin.sym} 620 -540 0 1 {name=l28 sig_type=std_logic lab=vss}
T {nand stack, doubled width} 710 -550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -440 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l29 sig_type=std_logic lab=nst}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l30 sig_type=std_logic lab=swapb}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l32 sig_type=std_logic lab=vss}
T {nand stack, doubled width} 710 -450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -520 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l34 sig_type=std_logic lab=strb}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l35 sig_type=std_logic lab=str}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {drives four TG gates} 410 -530 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -420 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l37 sig_type=std_logic lab=str}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l38 sig_type=std_logic lab=strb}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l40 sig_type=std_logic lab=vss}
T {drives four TG gates} 410 -430 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -740 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -770 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -740 0 0 {name=l42 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} 920 -710 0 1 {name=l43 sig_type=std_logic lab=crsb}
C {devices/lab_pin.sym} 920 -740 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {nand, minimum logic} 1010 -750 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -640 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -640 0 0 {name=l46 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 920 -610 0 1 {name=l47 sig_type=std_logic lab=crsb}
C {devices/lab_pin.sym} 920 -640 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {nand, minimum logic} 1010 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -540 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l49 sig_type=std_logic lab=crsb}
C {devices/lab_pin.sym} 880 -540 0 0 {name=l50 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} 920 -510 0 1 {name=l51 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 920 -540 0 1 {name=l52 sig_type=std_logic lab=vss}
T {nand stack, doubled width} 1010 -550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -440 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l53 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l54 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -440 0 1 {name=l56 sig_type=std_logic lab=vss}
T {nand stack, doubled width} 1010 -450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -740 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -740 0 0 {name=l58 sig_type=std_logic lab=crsb}
C {devices/lab_pin.sym} 1220 -710 0 1 {name=l59 sig_type=std_logic lab=crs}
C {devices/lab_pin.sym} 1220 -740 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {drives four TG gates} 1310 -750 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -640 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l61 sig_type=std_logic lab=crs}
C {devices/lab_pin.sym} 1180 -640 0 0 {name=l62 sig_type=std_logic lab=crsb}
C {devices/lab_pin.sym} 1220 -610 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -640 0 1 {name=l64 sig_type=std_logic lab=vss}
T {drives four TG gates} 1310 -650 0 0 0.20 0.20 {}
L 4 -20 -245 600 -245 {}
T {Swap switches and park} -20 -280 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l65 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l66 sig_type=std_logic lab=str}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l67 sig_type=std_logic lab=vip}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l68 sig_type=std_logic lab=vss}
T {TG nmos, Ron vs 40 fF load} 110 -170 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l69 sig_type=std_logic lab=vip}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l70 sig_type=std_logic lab=strb}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l71 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {TG pmos, carries at 0.6 V} 410 -170 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l73 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l74 sig_type=std_logic lab=str}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l75 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l76 sig_type=std_logic lab=vss}
T {TG nmos, Ron vs 40 fF load} 110 -50 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -40 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l77 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l78 sig_type=std_logic lab=strb}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l79 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {TG pmos, carries at 0.6 V} 410 -50 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l81 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -20 80 0 0 {name=l82 sig_type=std_logic lab=crs}
C {devices/lab_pin.sym} 20 110 0 1 {name=l83 sig_type=std_logic lab=vip}
C {devices/lab_pin.sym} 20 80 0 1 {name=l84 sig_type=std_logic lab=vss}
T {TG nmos, Ron vs 40 fF load} 110 70 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 80 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 50 0 1 {name=l85 sig_type=std_logic lab=vip}
C {devices/lab_pin.sym} 280 80 0 0 {name=l86 sig_type=std_logic lab=crsb}
C {devices/lab_pin.sym} 320 110 0 1 {name=l87 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 80 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {TG pmos, carries at 0.6 V} 410 70 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l89 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l90 sig_type=std_logic lab=crs}
C {devices/lab_pin.sym} 20 230 0 1 {name=l91 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 200 0 1 {name=l92 sig_type=std_logic lab=vss}
T {TG nmos, Ron vs 40 fF load} 110 190 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l93 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 280 200 0 0 {name=l94 sig_type=std_logic lab=crsb}
C {devices/lab_pin.sym} 320 230 0 1 {name=l95 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 200 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {TG pmos, carries at 0.6 V} 410 190 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 320 0 0 {name=l98 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} 20 350 0 1 {name=l99 sig_type=std_logic lab=vip}
C {devices/lab_pin.sym} 20 320 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {parks input pair off} 110 310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 320 0 0 {name=l102 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} 320 350 0 1 {name=l103 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 320 320 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {parks input pair off} 410 310 0 0 0.20 0.20 {}
L 4 780 -245 1500 -245 {}
T {Input stage} 780 -280 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -160 0 0 {name=M12 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -190 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l106 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 660 -130 0 1 {name=l107 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 660 -160 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {clock buffer} 750 -170 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -60 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l109 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l110 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -60 0 1 {name=l112 sig_type=std_logic lab=vss}
T {clock buffer} 750 -70 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -160 0 0 {name=M1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -190 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l114 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l115 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {tail switch, 10 mV drop} 1210 -170 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -20 0 0 {name=M2 l=0.25u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l117 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 940 -20 0 0 {name=l118 sig_type=std_logic lab=vip}
C {devices/lab_pin.sym} 980 10 0 1 {name=l119 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 980 -20 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {7 um2 for 1.4 mV sigma} 1070 -30 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -20 0 0 {name=M3 l=0.25u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l121 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l122 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1260 10 0 1 {name=l123 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1260 -20 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {7 um2 for 1.4 mV sigma} 1350 -30 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 120 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 90 0 1 {name=l125 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 940 120 0 0 {name=l126 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 980 150 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 120 0 1 {name=l128 sig_type=std_logic lab=vss}
T {reset, small load on fn} 1070 110 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 120 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l129 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l130 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1260 150 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 120 0 1 {name=l132 sig_type=std_logic lab=vss}
T {reset, small load on fp} 1350 110 0 0 0.20 0.20 {}
L 4 780 355 1500 355 {}
T {Latch} 780 320 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 440 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 410 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 440 0 0 {name=l134 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 820 470 0 1 {name=l135 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 820 440 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {reset high} 910 430 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 440 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l138 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l139 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1420 440 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {reset high} 1510 430 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 560 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 530 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 560 0 0 {name=l142 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 980 590 0 1 {name=l143 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 980 560 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {regeneration, speed at ss} 1070 550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 560 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 530 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 560 0 0 {name=l146 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1260 590 0 1 {name=l147 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1260 560 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {regeneration, speed at ss} 1350 550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 680 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 650 0 1 {name=l149 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 940 680 0 0 {name=l150 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 980 710 0 1 {name=l151 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 980 680 0 1 {name=l152 sig_type=std_logic lab=vss}
T {regeneration, speed at ss} 1070 670 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 680 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 650 0 1 {name=l153 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1220 680 0 0 {name=l154 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1260 710 0 1 {name=l155 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1260 680 0 1 {name=l156 sig_type=std_logic lab=vss}
T {regeneration, speed at ss} 1350 670 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=M16 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 1 {name=l157 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 940 800 0 0 {name=l158 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 980 830 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 800 0 1 {name=l160 sig_type=std_logic lab=vss}
T {latch waits for fn} 1070 790 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 800 0 0 {name=M19 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l161 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l162 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1260 830 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l164 sig_type=std_logic lab=vss}
T {latch waits for fp} 1350 790 0 0 0.20 0.20 {}
L 4 1580 -245 2100 -245 {}
T {Output SR latch} 1580 -280 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -160 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -190 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l166 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l167 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {state-free load on op} 1710 -170 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -60 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l169 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l170 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l172 sig_type=std_logic lab=vss}
T {state-free load on op} 1710 -70 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -160 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -190 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -160 0 0 {name=l174 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l175 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1920 -160 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {state-free load on on} 2010 -170 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -60 0 0 {name=M63 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -90 0 1 {name=l177 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1880 -60 0 0 {name=l178 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -60 0 1 {name=l180 sig_type=std_logic lab=vss}
T {state-free load on on} 2010 -70 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 80 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 80 0 0 {name=l182 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 1620 110 0 1 {name=l183 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {nor, series pmos doubled} 1710 70 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 180 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l185 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 1580 180 0 0 {name=l186 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l187 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {nor, series pmos doubled} 1710 170 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 280 0 0 {name=M66 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l189 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l190 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l192 sig_type=std_logic lab=vss}
T {latch, minimum logic} 1710 270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 380 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l193 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 380 0 0 {name=l194 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 380 0 1 {name=l196 sig_type=std_logic lab=vss}
T {latch, minimum logic} 1710 370 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 80 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 50 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 80 0 0 {name=l198 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1920 110 0 1 {name=l199 sig_type=std_logic lab=nqb}
C {devices/lab_pin.sym} 1920 80 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {nor, series pmos doubled} 2010 70 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 180 0 0 {name=M71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l201 sig_type=std_logic lab=nqb}
C {devices/lab_pin.sym} 1880 180 0 0 {name=l202 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1920 210 0 1 {name=l203 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1920 180 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {nor, series pmos doubled} 2010 170 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 280 0 0 {name=M72 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l205 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1880 280 0 0 {name=l206 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1920 310 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 280 0 1 {name=l208 sig_type=std_logic lab=vss}
T {latch, minimum logic} 2010 270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 380 0 0 {name=M73 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l209 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1880 380 0 0 {name=l210 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1920 410 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 380 0 1 {name=l212 sig_type=std_logic lab=vss}
T {latch, minimum logic} 2010 370 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 520 0 0 {name=M68 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 490 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1730 520 0 0 {name=l214 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1770 550 0 1 {name=l215 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1770 520 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {drives controller input} 1860 510 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 620 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 590 0 1 {name=l217 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1730 620 0 0 {name=l218 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1770 650 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1770 620 0 1 {name=l220 sig_type=std_logic lab=vss}
T {drives controller input} 1860 610 0 0 0.20 0.20 {}
