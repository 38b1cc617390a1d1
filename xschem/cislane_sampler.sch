v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
cislane_sampler.sch    Bootstrapped sampling switch pair
--------------------------------------------------------------} -600 -1160 0 0 0.4 0.4 {}
T {--------------------------------------------------------------
Switch P and its bootstrap
--------------------------------------------------------------} -300 -900 0 0 0.3 0.3 {}
T {35 ohm Ron at mid input, tt} -140 -710 0 0 0.2 0.2 {}
T {same as switch, cancels hold feedthrough} -140 -410 0 0 0.2 0.2 {}
T {1.18 pF, keeps 1.0 V drive over gate load} 260 -710 0 0 0.2 0.2 {}
T {bottom plate follows input at 1 GHz} 660 -710 0 0 0.2 0.2 {}
T {bottom reset, falls with the gate} 660 -410 0 0 0.2 0.2 {}
T {recharges CB to 10 mV within hold} 1060 -710 0 0 0.2 0.2 {}
T {boost, drives 150 fF gate load} 1060 -410 0 0 0.2 0.2 {}
T {boost off in hold, weaker than MCG} 1460 -710 0 0 0.2 0.2 {}
T {boost on within 20 ps of trk} 1460 -410 0 0 0.2 0.2 {}
T {holds boost VSG at CB voltage} 1860 -710 0 0 0.2 0.2 {}
T {cascode, same width as MDS} 1860 -410 0 0 0.2 0.2 {}
T {gate falls in 25 ps at sampling} 2260 -410 0 0 0.2 0.2 {}
T {--------------------------------------------------------------
Switch N and its bootstrap
--------------------------------------------------------------} -300 -200 0 0 0.3 0.3 {}
T {35 ohm Ron at mid input, tt} -140 -10 0 0 0.2 0.2 {}
T {same as switch, cancels hold feedthrough} -140 290 0 0 0.2 0.2 {}
T {1.18 pF, keeps 1.0 V drive over gate load} 260 -10 0 0 0.2 0.2 {}
T {bottom plate follows input at 1 GHz} 660 -10 0 0 0.2 0.2 {}
T {bottom reset, falls with the gate} 660 290 0 0 0.2 0.2 {}
T {recharges CB to 10 mV within hold} 1060 -10 0 0 0.2 0.2 {}
T {boost, drives 150 fF gate load} 1060 290 0 0 0.2 0.2 {}
T {boost off in hold, weaker than MCG} 1460 -10 0 0 0.2 0.2 {}
T {boost on within 20 ps of trk} 1460 290 0 0 0.2 0.2 {}
T {holds boost VSG at CB voltage} 1860 -10 0 0 0.2 0.2 {}
T {cascode, same width as MDS} 1860 290 0 0 0.2 0.2 {}
T {gate falls in 25 ps at sampling} 2260 290 0 0 0.2 0.2 {}
T {MSW, MIN and MCG see up to 1.9 V from gate to bulk, but only while their channels
are inverted, so the oxide is shielded. Keep the MIM top plate (PLUS) on boot*_top
so that the plate parasitic lands on the bottom plate, not on the gate.} -300 700 0 0 0.25 0.25 {}
C {ipin.sym} -500 -1000 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -960 0 0 {name=p2 lab=inn}
C {opin.sym} -500 -920 0 0 {name=p3 lab=holdp}
C {opin.sym} -500 -880 0 0 {name=p4 lab=holdn}
C {ipin.sym} -500 -840 0 0 {name=p5 lab=trk}
C {ipin.sym} -500 -800 0 0 {name=p6 lab=trkb}
C {iopin.sym} -500 -760 0 0 {name=p7 lab=vdd}
C {iopin.sym} -500 -720 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -700 0 0 {name=MSWP
l=0.13u
w=30u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -730 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -220 -700 0 1 {name=l2 lab=gatep}
C {lab_pin.sym} -180 -670 0 0 {name=l3 lab=holdp}
C {lab_pin.sym} -180 -700 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -400 0 0 {name=MDMP
l=0.13u
w=30u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -430 0 0 {name=l6 lab=inn}
C {lab_pin.sym} -220 -400 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -180 -370 0 0 {name=l8 lab=holdp}
C {lab_pin.sym} -180 -400 0 0 {name=l9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -700 0 0 {name=CBP
model=cap_cmim
w=28u
l=28u
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -730 0 0 {name=l11 lab=bootp_top}
C {lab_pin.sym} 200 -670 0 0 {name=l12 lab=bootp_bot}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -700 0 0 {name=MINP
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -730 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 580 -700 0 1 {name=l15 lab=gatep}
C {lab_pin.sym} 620 -670 0 0 {name=l16 lab=bootp_bot}
C {lab_pin.sym} 620 -700 0 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MRBP
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -430 0 0 {name=l19 lab=bootp_bot}
C {lab_pin.sym} 580 -400 0 1 {name=l20 lab=trkb}
C {lab_pin.sym} 620 -370 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 620 -400 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=MRTP
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -670 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 980 -700 0 1 {name=l25 lab=gatep}
C {lab_pin.sym} 1020 -730 0 0 {name=l26 lab=bootp_top}
C {lab_pin.sym} 1020 -700 0 0 {name=l27 lab=bootp_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MBSP
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -370 0 0 {name=l29 lab=bootp_top}
C {lab_pin.sym} 980 -400 0 1 {name=l30 lab=bootp_ctl}
C {lab_pin.sym} 1020 -430 0 0 {name=l31 lab=gatep}
C {lab_pin.sym} 1020 -400 0 0 {name=l32 lab=bootp_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -700 0 0 {name=MCUP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -670 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1380 -700 0 1 {name=l35 lab=trk}
C {lab_pin.sym} 1420 -730 0 0 {name=l36 lab=bootp_ctl}
C {lab_pin.sym} 1420 -700 0 0 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MCTP
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -430 0 0 {name=l39 lab=bootp_ctl}
C {lab_pin.sym} 1380 -400 0 1 {name=l40 lab=trk}
C {lab_pin.sym} 1420 -370 0 0 {name=l41 lab=bootp_bot}
C {lab_pin.sym} 1420 -400 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -700 0 0 {name=MCGP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -730 0 0 {name=l44 lab=bootp_ctl}
C {lab_pin.sym} 1780 -700 0 1 {name=l45 lab=gatep}
C {lab_pin.sym} 1820 -670 0 0 {name=l46 lab=bootp_bot}
C {lab_pin.sym} 1820 -700 0 0 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MDCP
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -430 0 0 {name=l49 lab=gatep}
C {lab_pin.sym} 1780 -400 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1820 -370 0 0 {name=l51 lab=bootp_mid}
C {lab_pin.sym} 1820 -400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -400 0 0 {name=MDSP
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -430 0 0 {name=l54 lab=bootp_mid}
C {lab_pin.sym} 2180 -400 0 1 {name=l55 lab=trkb}
C {lab_pin.sym} 2220 -370 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 2220 -400 0 0 {name=l57 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MSWN
l=0.13u
w=30u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -30 0 0 {name=l59 lab=inn}
C {lab_pin.sym} -220 0 0 1 {name=l60 lab=gaten}
C {lab_pin.sym} -180 30 0 0 {name=l61 lab=holdn}
C {lab_pin.sym} -180 0 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=MDMN
l=0.13u
w=30u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 270 0 0 {name=l64 lab=inp}
C {lab_pin.sym} -220 300 0 1 {name=l65 lab=vss}
C {lab_pin.sym} -180 330 0 0 {name=l66 lab=holdn}
C {lab_pin.sym} -180 300 0 0 {name=l67 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CBN
model=cap_cmim
w=28u
l=28u
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=l69 lab=bootn_top}
C {lab_pin.sym} 200 30 0 0 {name=l70 lab=bootn_bot}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MINN
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l72 lab=inn}
C {lab_pin.sym} 580 0 0 1 {name=l73 lab=gaten}
C {lab_pin.sym} 620 30 0 0 {name=l74 lab=bootn_bot}
C {lab_pin.sym} 620 0 0 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MRBN
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 0 {name=l77 lab=bootn_bot}
C {lab_pin.sym} 580 300 0 1 {name=l78 lab=trkb}
C {lab_pin.sym} 620 330 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MRTN
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l83 lab=gaten}
C {lab_pin.sym} 1020 -30 0 0 {name=l84 lab=bootn_top}
C {lab_pin.sym} 1020 0 0 0 {name=l85 lab=bootn_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MBSN
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 330 0 0 {name=l87 lab=bootn_top}
C {lab_pin.sym} 980 300 0 1 {name=l88 lab=bootn_ctl}
C {lab_pin.sym} 1020 270 0 0 {name=l89 lab=gaten}
C {lab_pin.sym} 1020 300 0 0 {name=l90 lab=bootn_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MCUN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 30 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1380 0 0 1 {name=l93 lab=trk}
C {lab_pin.sym} 1420 -30 0 0 {name=l94 lab=bootn_ctl}
C {lab_pin.sym} 1420 0 0 0 {name=l95 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MCTN
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 270 0 0 {name=l97 lab=bootn_ctl}
C {lab_pin.sym} 1380 300 0 1 {name=l98 lab=trk}
C {lab_pin.sym} 1420 330 0 0 {name=l99 lab=bootn_bot}
C {lab_pin.sym} 1420 300 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MCGN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 0 {name=l102 lab=bootn_ctl}
C {lab_pin.sym} 1780 0 0 1 {name=l103 lab=gaten}
C {lab_pin.sym} 1820 30 0 0 {name=l104 lab=bootn_bot}
C {lab_pin.sym} 1820 0 0 0 {name=l105 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MDCN
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 270 0 0 {name=l107 lab=gaten}
C {lab_pin.sym} 1780 300 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 1820 330 0 0 {name=l109 lab=bootn_mid}
C {lab_pin.sym} 1820 300 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=MDSN
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 270 0 0 {name=l112 lab=bootn_mid}
C {lab_pin.sym} 2180 300 0 1 {name=l113 lab=trkb}
C {lab_pin.sym} 2220 330 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 2220 300 0 0 {name=l115 lab=vss}
