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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rpc w=10u l=1.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vcca}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=colp}
T {Rc 49 ohm: 0.15 V at 3.1 mA keeps VCE(Q1) under 1.5 V at fast_cold and shortens its self-heating tail after a trim step} 30 -20 0 0 0.2 0.2 {}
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
C {sg13g2_pr/npn13G2.sym} 200 500 0 0 {name=Qp2_0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 470 0 0 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 500 0 0 {name=l46 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 220 530 0 0 {name=l47 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 220 500 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 500 0 0 {name=Qp2_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 470 0 0 {name=l49 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 300 500 0 0 {name=l50 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 340 530 0 0 {name=l51 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 340 500 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 500 0 0 {name=Qp2_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 460 470 0 0 {name=l53 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 500 0 0 {name=l54 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 460 530 0 0 {name=l55 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 460 500 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 500 0 0 {name=Qp2_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 470 0 0 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 540 500 0 0 {name=l58 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 580 530 0 0 {name=l59 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 580 500 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 610 0 0 {name=Qp2_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 580 0 0 {name=l381 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 610 0 0 {name=l382 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 220 640 0 0 {name=l383 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 220 610 0 0 {name=l384 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 610 0 0 {name=Qp2_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 580 0 0 {name=l385 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 300 610 0 0 {name=l386 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 340 640 0 0 {name=l387 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 340 610 0 0 {name=l388 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 610 0 0 {name=Qp2_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 460 580 0 0 {name=l389 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 610 0 0 {name=l390 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 460 640 0 0 {name=l391 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 460 610 0 0 {name=l392 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 610 0 0 {name=Qp2_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 580 0 0 {name=l393 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 540 610 0 0 {name=l394 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 580 640 0 0 {name=l395 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 580 610 0 0 {name=l396 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 1610 0 0 {name=Qn2_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 1580 0 0 {name=l397 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 1610 0 0 {name=l398 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 220 1640 0 0 {name=l399 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 220 1610 0 0 {name=l400 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1610 0 0 {name=Qn2_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 1580 0 0 {name=l401 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 300 1610 0 0 {name=l402 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 340 1640 0 0 {name=l403 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 340 1610 0 0 {name=l404 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 1610 0 0 {name=Qn2_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 460 1580 0 0 {name=l405 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 1610 0 0 {name=l406 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 460 1640 0 0 {name=l407 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 460 1610 0 0 {name=l408 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 1610 0 0 {name=Qn2_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 1580 0 0 {name=l409 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 540 1610 0 0 {name=l410 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 580 1640 0 0 {name=l411 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 580 1610 0 0 {name=l412 sig_type=std_logic lab=vss}
T {Q2: eight units at 0.27 mA, half the density of four, so less of the trough goes inside the device} 200 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=Cpr_0 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 470 0 0 {name=l61 sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} 800 530 0 0 {name=l62 sig_type=std_logic lab=emitp}
C {sg13g2_pr/cap_cmim.sym} 920 500 0 0 {name=Cpr_1 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l63 sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} 920 530 0 0 {name=l64 sig_type=std_logic lab=emitp}
C {sg13g2_pr/cap_cmim.sym} 1040 500 0 0 {name=Cpr_2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 470 0 0 {name=l65 sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} 1040 530 0 0 {name=l66 sig_type=std_logic lab=emitp}
C {sg13g2_pr/cap_cmim.sym} 1160 500 0 0 {name=Cpr_3 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 470 0 0 {name=l67 sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} 1160 530 0 0 {name=l68 sig_type=std_logic lab=emitp}
C {sg13g2_pr/cap_cmim.sym} 1280 500 0 0 {name=Cpr_4 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l69 sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} 1280 530 0 0 {name=l70 sig_type=std_logic lab=emitp}
C {sg13g2_pr/cap_cmim.sym} 1400 500 0 0 {name=Cpr_5 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l71 sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l72 sig_type=std_logic lab=emitp}
C {sg13g2_pr/cap_cmim.sym} 1520 500 0 0 {name=Cpr_6 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l73 sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l74 sig_type=std_logic lab=emitp}
C {sg13g2_pr/cap_cmim.sym} 1640 500 0 0 {name=Cpr_7 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 470 0 0 {name=l75 sig_type=std_logic lab=repp}
C {devices/lab_pin.sym} 1640 530 0 0 {name=l76 sig_type=std_logic lab=emitp}
T {Cr: 8 units of 100 fF, the whole capacitance of outp at tt (replica bench null)} 800 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=Mp1_0 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l77 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 180 700 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 730 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 700 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 700 0 0 {name=Mp1_1 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 670 0 0 {name=l81 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 300 700 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 340 730 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 700 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 700 0 0 {name=Mp1_2 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 670 0 0 {name=l85 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 420 700 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 460 730 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 700 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 700 0 0 {name=Mp1_3 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 670 0 0 {name=l89 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 540 700 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 730 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 700 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 700 0 0 {name=Mp1_4 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 670 0 0 {name=l93 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 660 700 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 700 730 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 700 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=Mp1_5 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l97 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 780 700 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 730 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 700 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 700 0 0 {name=Mp1_6 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 670 0 0 {name=l101 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 900 700 0 0 {name=l102 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 940 730 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 700 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 700 0 0 {name=Mp1_7 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l105 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l106 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1060 730 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 700 0 0 {name=Mp1_8 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 670 0 0 {name=l109 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 1140 700 0 0 {name=l110 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1180 730 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 700 0 0 {name=Mp1_9 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 670 0 0 {name=l113 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l114 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1300 730 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 700 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=Mp1_10 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l117 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l118 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 700 0 0 {name=Mp1_11 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 670 0 0 {name=l121 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 1500 700 0 0 {name=l122 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1540 730 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 700 0 0 {name=Mp1_12 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 670 0 0 {name=l125 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l126 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1660 730 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 700 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 700 0 0 {name=Mp1_13 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 670 0 0 {name=l129 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 1740 700 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1780 730 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 700 0 0 {name=Mp1_14 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l133 sig_type=std_logic lab=emitp}
C {devices/lab_pin.sym} 1860 700 0 0 {name=l134 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1900 730 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 700 0 0 {name=l136 sig_type=std_logic lab=vss}
T {M1: 15 units of ten 4 um fingers, 2.1 mA at its 30:1 ratio, saturated because vb2 follows its VDSsat} 200 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 850 0 0 {name=Mp3_0 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 820 0 0 {name=l137 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 850 0 0 {name=l138 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 880 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 850 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 850 0 0 {name=Mp3_1 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 820 0 0 {name=l141 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 300 850 0 0 {name=l142 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 340 880 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 850 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 850 0 0 {name=Mp3_2 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 820 0 0 {name=l145 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 850 0 0 {name=l146 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 460 880 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 850 0 0 {name=l148 sig_type=std_logic lab=vss}
T {M3: three units of ten 4 um fingers (0.5 mA), the rest of the follower bias} 200 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 850 0 0 {name=Cps_0 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 820 0 0 {name=l149 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 800 880 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 850 0 0 {name=Cps_1 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 820 0 0 {name=l151 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 920 880 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 850 0 0 {name=Cps_2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 820 0 0 {name=l153 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 1040 880 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 850 0 0 {name=Cps_3 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 820 0 0 {name=l155 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 1160 880 0 0 {name=l156 sig_type=std_logic lab=vss}
T {Cs: 4 units of 100 fF, kT/C of 144 uVrms differential} 800 920 0 0 0.2 0.2 {}
T {Side n} 0 840 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=Rnc w=10u l=1.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l157 sig_type=std_logic lab=vcca}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l158 sig_type=std_logic lab=coln}
T {Rc 49 ohm: 0.15 V at 3.1 mA keeps VCE(Q1) under 1.5 V at fast_cold and shortens its self-heating tail after a trim step} 30 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1150 0 0 {name=Cnd model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1120 0 0 {name=l159 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 0 1180 0 0 {name=l160 sig_type=std_logic lab=vss}
T {0.9 pF holds the collector at RF} 30 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1300 0 0 {name=Qn1_0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l161 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l162 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l163 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1300 0 0 {name=Qn1_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 1270 0 0 {name=l165 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 300 1300 0 0 {name=l166 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 340 1330 0 0 {name=l167 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 1300 0 0 {name=Qn1_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 460 1270 0 0 {name=l169 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l170 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 460 1330 0 0 {name=l171 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 460 1300 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 1300 0 0 {name=Qn1_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 1270 0 0 {name=l173 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 540 1300 0 0 {name=l174 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 580 1330 0 0 {name=l175 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 1300 0 0 {name=Qn1_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 700 1270 0 0 {name=l177 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 660 1300 0 0 {name=l178 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 700 1330 0 0 {name=l179 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1300 0 0 {name=Qn1_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l181 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l182 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l183 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 1300 0 0 {name=Qn1_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 940 1270 0 0 {name=l185 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 900 1300 0 0 {name=l186 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 940 1330 0 0 {name=l187 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 1300 0 0 {name=Qn1_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1060 1270 0 0 {name=l189 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l190 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1060 1330 0 0 {name=l191 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1160 1300 0 0 {name=Qn1_8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1180 1270 0 0 {name=l193 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 1140 1300 0 0 {name=l194 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1180 1330 0 0 {name=l195 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 1300 0 0 {name=Qn1_9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 1270 0 0 {name=l197 sig_type=std_logic lab=coln}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l198 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1300 1330 0 0 {name=l199 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1300 1300 0 0 {name=l200 sig_type=std_logic lab=vss}
T {Q1: ten separate units at 0.35 mA each, so each draws its own area mismatch} 200 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1500 0 0 {name=Qn2_0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l201 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l202 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l203 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1500 0 0 {name=Qn2_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 1470 0 0 {name=l205 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 300 1500 0 0 {name=l206 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 340 1530 0 0 {name=l207 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 340 1500 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 1500 0 0 {name=Qn2_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 460 1470 0 0 {name=l209 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l210 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 460 1530 0 0 {name=l211 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 460 1500 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 1500 0 0 {name=Qn2_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 1470 0 0 {name=l213 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l214 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 580 1530 0 0 {name=l215 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l216 sig_type=std_logic lab=vss}
T {Q2: eight units at 0.27 mA, half the density of four, so less of the trough goes inside the device} 200 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=Cnr_0 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l217 sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l218 sig_type=std_logic lab=emitn}
C {sg13g2_pr/cap_cmim.sym} 920 1500 0 0 {name=Cnr_1 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l219 sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l220 sig_type=std_logic lab=emitn}
C {sg13g2_pr/cap_cmim.sym} 1040 1500 0 0 {name=Cnr_2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1470 0 0 {name=l221 sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 1040 1530 0 0 {name=l222 sig_type=std_logic lab=emitn}
C {sg13g2_pr/cap_cmim.sym} 1160 1500 0 0 {name=Cnr_3 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1470 0 0 {name=l223 sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 1160 1530 0 0 {name=l224 sig_type=std_logic lab=emitn}
C {sg13g2_pr/cap_cmim.sym} 1280 1500 0 0 {name=Cnr_4 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1470 0 0 {name=l225 sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 1280 1530 0 0 {name=l226 sig_type=std_logic lab=emitn}
C {sg13g2_pr/cap_cmim.sym} 1400 1500 0 0 {name=Cnr_5 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l227 sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l228 sig_type=std_logic lab=emitn}
C {sg13g2_pr/cap_cmim.sym} 1520 1500 0 0 {name=Cnr_6 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l229 sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l230 sig_type=std_logic lab=emitn}
C {sg13g2_pr/cap_cmim.sym} 1640 1500 0 0 {name=Cnr_7 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 1470 0 0 {name=l231 sig_type=std_logic lab=repn}
C {devices/lab_pin.sym} 1640 1530 0 0 {name=l232 sig_type=std_logic lab=emitn}
T {Cr: 8 units of 100 fF, the whole capacitance of outn at tt (replica bench null)} 800 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=Mn1_0 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l233 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l234 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1700 0 0 {name=Mn1_1 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1670 0 0 {name=l237 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 300 1700 0 0 {name=l238 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 340 1730 0 0 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1700 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1700 0 0 {name=Mn1_2 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 1670 0 0 {name=l241 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 420 1700 0 0 {name=l242 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 460 1730 0 0 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 1700 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1700 0 0 {name=Mn1_3 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1670 0 0 {name=l245 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 540 1700 0 0 {name=l246 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 1730 0 0 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1700 0 0 {name=Mn1_4 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1670 0 0 {name=l249 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 660 1700 0 0 {name=l250 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 700 1730 0 0 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1700 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=Mn1_5 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1670 0 0 {name=l253 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l254 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 1730 0 0 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1700 0 0 {name=Mn1_6 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 1670 0 0 {name=l257 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 900 1700 0 0 {name=l258 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 940 1730 0 0 {name=l259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1700 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1700 0 0 {name=Mn1_7 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1670 0 0 {name=l261 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l262 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1060 1730 0 0 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1700 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1700 0 0 {name=Mn1_8 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1670 0 0 {name=l265 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 1140 1700 0 0 {name=l266 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1180 1730 0 0 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1700 0 0 {name=Mn1_9 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1670 0 0 {name=l269 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 1260 1700 0 0 {name=l270 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1300 1730 0 0 {name=l271 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1700 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1700 0 0 {name=Mn1_10 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1670 0 0 {name=l273 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l274 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l275 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1700 0 0 {name=Mn1_11 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 1670 0 0 {name=l277 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 1500 1700 0 0 {name=l278 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1540 1730 0 0 {name=l279 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 1700 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1700 0 0 {name=Mn1_12 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 1670 0 0 {name=l281 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 1620 1700 0 0 {name=l282 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1660 1730 0 0 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 1700 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1700 0 0 {name=Mn1_13 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1670 0 0 {name=l285 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 1740 1700 0 0 {name=l286 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1780 1730 0 0 {name=l287 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1700 0 0 {name=Mn1_14 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 1670 0 0 {name=l289 sig_type=std_logic lab=emitn}
C {devices/lab_pin.sym} 1860 1700 0 0 {name=l290 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1900 1730 0 0 {name=l291 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 1700 0 0 {name=l292 sig_type=std_logic lab=vss}
T {M1: 15 units of ten 4 um fingers, 2.1 mA at its 30:1 ratio, saturated because vb2 follows its VDSsat} 200 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1850 0 0 {name=Mn3_0 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1820 0 0 {name=l293 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 1850 0 0 {name=l294 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 1880 0 0 {name=l295 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1850 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1850 0 0 {name=Mn3_1 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1820 0 0 {name=l297 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 300 1850 0 0 {name=l298 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 340 1880 0 0 {name=l299 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1850 0 0 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1850 0 0 {name=Mn3_2 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 1820 0 0 {name=l301 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 1850 0 0 {name=l302 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 460 1880 0 0 {name=l303 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 1850 0 0 {name=l304 sig_type=std_logic lab=vss}
T {M3: three units of ten 4 um fingers (0.5 mA), the rest of the follower bias} 200 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1850 0 0 {name=Cns_0 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1820 0 0 {name=l305 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 800 1880 0 0 {name=l306 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 1850 0 0 {name=Cns_1 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 1820 0 0 {name=l307 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 920 1880 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 1850 0 0 {name=Cns_2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1820 0 0 {name=l309 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1040 1880 0 0 {name=l310 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 1850 0 0 {name=Cns_3 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1820 0 0 {name=l311 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1160 1880 0 0 {name=l312 sig_type=std_logic lab=vss}
T {Cs: 4 units of 100 fF, kT/C of 144 uVrms differential} 800 1920 0 0 0.2 0.2 {}
T {Dummies} 0 1940 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 200 2050 0 0 {name=Qd1_0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 2020 0 0 {name=l313 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 2050 0 0 {name=l314 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2080 0 0 {name=l315 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2050 0 0 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 2050 0 0 {name=Qd1_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 2020 0 0 {name=l317 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 2050 0 0 {name=l318 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 2080 0 0 {name=l319 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 2050 0 0 {name=l320 sig_type=std_logic lab=vss}
T {Q1 row end units, shorted} 200 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 440 2050 0 0 {name=Qd2_0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 460 2020 0 0 {name=l373 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 2050 0 0 {name=l374 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 2080 0 0 {name=l375 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 2050 0 0 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 2050 0 0 {name=Qd2_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 2020 0 0 {name=l377 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 2050 0 0 {name=l378 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l379 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 2050 0 0 {name=l380 sig_type=std_logic lab=vss}
T {Q2 row end units, shorted} 440 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2250 0 0 {name=Cd_0 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2220 0 0 {name=l321 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 2280 0 0 {name=l322 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 2250 0 0 {name=Cd_1 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 2220 0 0 {name=l323 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2280 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 2250 0 0 {name=Cd_2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 2220 0 0 {name=l325 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 2280 0 0 {name=l326 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 2250 0 0 {name=Cd_3 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 2220 0 0 {name=l327 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 2280 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 2250 0 0 {name=Cd_4 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 2220 0 0 {name=l329 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 2280 0 0 {name=l330 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 2250 0 0 {name=Cd_5 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2220 0 0 {name=l331 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 2280 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 2250 0 0 {name=Cd_6 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 2220 0 0 {name=l333 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2280 0 0 {name=l334 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 2250 0 0 {name=Cd_7 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2220 0 0 {name=l335 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 2280 0 0 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 2250 0 0 {name=Cd_8 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 2220 0 0 {name=l337 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 2280 0 0 {name=l338 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 2250 0 0 {name=Cd_9 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2220 0 0 {name=l339 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 2280 0 0 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 2250 0 0 {name=Cd_10 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2220 0 0 {name=l341 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 2280 0 0 {name=l342 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1520 2250 0 0 {name=Cd_11 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2220 0 0 {name=l343 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 2280 0 0 {name=l344 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1640 2250 0 0 {name=Cd_12 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 2220 0 0 {name=l345 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 2280 0 0 {name=l346 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 2250 0 0 {name=Cd_13 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 2220 0 0 {name=l347 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 2280 0 0 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1880 2250 0 0 {name=Cd_14 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 2220 0 0 {name=l349 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 2280 0 0 {name=l350 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 2250 0 0 {name=Cd_15 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2220 0 0 {name=l351 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 2280 0 0 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2120 2250 0 0 {name=Cd_16 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2220 0 0 {name=l353 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 2280 0 0 {name=l354 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2240 2250 0 0 {name=Cd_17 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 2220 0 0 {name=l355 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 2280 0 0 {name=l356 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2360 2250 0 0 {name=Cd_18 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 2220 0 0 {name=l357 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 2280 0 0 {name=l358 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2480 2250 0 0 {name=Cd_19 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2480 2220 0 0 {name=l359 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 2280 0 0 {name=l360 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 2250 0 0 {name=Cd_20 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 2220 0 0 {name=l361 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2600 2280 0 0 {name=l362 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2720 2250 0 0 {name=Cd_21 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2220 0 0 {name=l363 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 2280 0 0 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2840 2250 0 0 {name=Cd_22 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2840 2220 0 0 {name=l365 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2840 2280 0 0 {name=l366 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2960 2250 0 0 {name=Cd_23 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2960 2220 0 0 {name=l367 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 2280 0 0 {name=l368 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3080 2250 0 0 {name=Cd_24 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3080 2220 0 0 {name=l369 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3080 2280 0 0 {name=l370 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3200 2250 0 0 {name=Cd_25 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 2220 0 0 {name=l371 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3200 2280 0 0 {name=l372 sig_type=std_logic lab=vss}
T {Capacitor array ring, shorted} 200 2320 0 0 0.2 0.2 {}
