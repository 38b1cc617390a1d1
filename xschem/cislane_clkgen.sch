v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
cislane_clkgen.sch    Sampling phases and comparator clock
--------------------------------------------------------------} -600 -1160 0 0 0.4 0.4 {}
T {--------------------------------------------------------------
Sampling phases
--------------------------------------------------------------} -200 -950 0 0 0.3 0.3 {}
T {light load on the 50 ohm clock} 260 -760 0 0 0.2 0.2 {}
T {half of PMOS} 260 -460 0 0 0.2 0.2 {}
T {drives trk buffer in 20 ps} 660 -760 0 0 0.2 0.2 {}
T {drives trk buffer in 20 ps} 860 -760 0 0 0.2 0.2 {}
T {stacked, same as PMOS} 660 -460 0 0 0.2 0.2 {}
T {stacked, same as PMOS} 860 -460 0 0 0.2 0.2 {}
T {drives trkb buffer in 20 ps} 1460 -760 0 0 0.2 0.2 {}
T {drives trkb buffer in 20 ps} 1660 -760 0 0 0.2 0.2 {}
T {stacked, same as PMOS} 1460 -460 0 0 0.2 0.2 {}
T {stacked, same as PMOS} 1660 -460 0 0 0.2 0.2 {}
T {trk rise into 35 fF} 2260 -760 0 0 0.2 0.2 {}
T {trk fall in 15 ps} 2260 -460 0 0 0.2 0.2 {}
T {trkb rise in 25 ps, sets sampling} 2660 -760 0 0 0.2 0.2 {}
T {trkb fall into 70 fF} 2660 -460 0 0 0.2 0.2 {}
T {--------------------------------------------------------------
Comparator clock
--------------------------------------------------------------} -200 -50 0 0 0.3 0.3 {}
T {minimum load on clkb} 260 140 0 0 0.2 0.2 {}
T {minimum load on clkb} 460 140 0 0 0.2 0.2 {}
T {stacked, same as PMOS} 260 440 0 0 0.2 0.2 {}
T {stacked, same as PMOS} 460 440 0 0 0.2 0.2 {}
C {ipin.sym} -500 -1000 0 0 {name=p1 lab=clk}
C {ipin.sym} -500 -960 0 0 {name=p2 lab=test}
C {opin.sym} -500 -920 0 0 {name=p3 lab=trk}
C {opin.sym} -500 -880 0 0 {name=p4 lab=trkb}
C {opin.sym} -500 -840 0 0 {name=p5 lab=clkc}
C {iopin.sym} -500 -800 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 -760 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -750 0 0 {name=MPIN
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -720 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -750 0 1 {name=l2 lab=clk}
C {lab_pin.sym} 220 -780 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} 220 -750 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -450 0 0 {name=MNIN
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -480 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} 180 -450 0 1 {name=l7 lab=clk}
C {lab_pin.sym} 220 -420 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 220 -450 0 0 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -750 0 0 {name=MPPAA
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -720 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 580 -750 0 1 {name=l12 lab=clk}
C {lab_pin.sym} 620 -780 0 0 {name=l13 lab=trackb}
C {lab_pin.sym} 620 -750 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -750 0 0 {name=MPPAB
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -720 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 780 -750 0 1 {name=l17 lab=holdb}
C {lab_pin.sym} 820 -780 0 0 {name=l18 lab=trackb}
C {lab_pin.sym} 820 -750 0 0 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -450 0 0 {name=MNPAA
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -480 0 0 {name=l21 lab=trackb}
C {lab_pin.sym} 580 -450 0 1 {name=l22 lab=clk}
C {lab_pin.sym} 620 -420 0 0 {name=l23 lab=trackb_stack}
C {lab_pin.sym} 620 -450 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -450 0 0 {name=MNPAB
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -480 0 0 {name=l26 lab=trackb_stack}
C {lab_pin.sym} 780 -450 0 1 {name=l27 lab=holdb}
C {lab_pin.sym} 820 -420 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 820 -450 0 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -750 0 0 {name=MPPBA
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -720 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1380 -750 0 1 {name=l32 lab=clkb}
C {lab_pin.sym} 1420 -780 0 0 {name=l33 lab=holdb}
C {lab_pin.sym} 1420 -750 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -750 0 0 {name=MPPBB
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -720 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1580 -750 0 1 {name=l37 lab=trackb}
C {lab_pin.sym} 1620 -780 0 0 {name=l38 lab=holdb}
C {lab_pin.sym} 1620 -750 0 0 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -450 0 0 {name=MNPBA
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -480 0 0 {name=l41 lab=holdb}
C {lab_pin.sym} 1380 -450 0 1 {name=l42 lab=clkb}
C {lab_pin.sym} 1420 -420 0 0 {name=l43 lab=holdb_stack}
C {lab_pin.sym} 1420 -450 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -450 0 0 {name=MNPBB
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -480 0 0 {name=l46 lab=holdb_stack}
C {lab_pin.sym} 1580 -450 0 1 {name=l47 lab=trackb}
C {lab_pin.sym} 1620 -420 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1620 -450 0 0 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -750 0 0 {name=MPTK
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -720 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2180 -750 0 1 {name=l52 lab=trackb}
C {lab_pin.sym} 2220 -780 0 0 {name=l53 lab=trk}
C {lab_pin.sym} 2220 -750 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -450 0 0 {name=MNTK
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -480 0 0 {name=l56 lab=trk}
C {lab_pin.sym} 2180 -450 0 1 {name=l57 lab=trackb}
C {lab_pin.sym} 2220 -420 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2220 -450 0 0 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -750 0 0 {name=MPTB
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -720 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2580 -750 0 1 {name=l62 lab=holdb}
C {lab_pin.sym} 2620 -780 0 0 {name=l63 lab=trkb}
C {lab_pin.sym} 2620 -750 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -450 0 0 {name=MNTB
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -480 0 0 {name=l66 lab=trkb}
C {lab_pin.sym} 2580 -450 0 1 {name=l67 lab=holdb}
C {lab_pin.sym} 2620 -420 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 2620 -450 0 0 {name=l69 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MPARA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 180 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 180 150 0 1 {name=l72 lab=test}
C {lab_pin.sym} 220 120 0 0 {name=l73 lab=armb}
C {lab_pin.sym} 220 150 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=MPARB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 180 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 380 150 0 1 {name=l77 lab=clkb}
C {lab_pin.sym} 420 120 0 0 {name=l78 lab=armb}
C {lab_pin.sym} 420 150 0 0 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=MNARA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 420 0 0 {name=l81 lab=armb}
C {lab_pin.sym} 180 450 0 1 {name=l82 lab=test}
C {lab_pin.sym} 220 480 0 0 {name=l83 lab=armb_stack}
C {lab_pin.sym} 220 450 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MNARB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 420 0 0 {name=l86 lab=armb_stack}
C {lab_pin.sym} 380 450 0 1 {name=l87 lab=clkb}
C {lab_pin.sym} 420 480 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 420 450 0 0 {name=l89 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MPDL
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 180 0 0 {name=l201 lab=delay_drive}
C {lab_pin.sym} 980 150 0 1 {name=l202 lab=armb}
C {lab_pin.sym} 1020 120 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1020 150 0 0 {name=l204 lab=vdd}
T {strong, so rppd sets the delay} 1060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MNDL
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 420 0 0 {name=l205 lab=delay_drive}
C {lab_pin.sym} 980 450 0 1 {name=l206 lab=armb}
C {lab_pin.sym} 1020 480 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1020 450 0 0 {name=l208 lab=vss}
T {half of PMOS} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 150 0 0 {name=RDL
w=1u
l=23u
m=1
b=0
model=rppd
body=vss
spiceprefix=X
}
C {lab_pin.sym} 1200 120 0 0 {name=l209 lab=delay_drive}
C {lab_pin.sym} 1200 180 0 0 {name=l210 lab=delay}
T {6 kohm} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=CDL
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 420 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1180 450 0 1 {name=l212 lab=delay}
C {lab_pin.sym} 1220 480 0 0 {name=l2119 lab=vss}
C {lab_pin.sym} 1220 450 0 0 {name=l2118 lab=vss}
T {gate capacitor, about 45 fF} 1260 440 0 0 0.2 0.2 {}.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 150 0 0 {name=MPDB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 180 0 0 {name=l213 lab=delayb}
C {lab_pin.sym} 1380 150 0 1 {name=l214 lab=delay}
C {lab_pin.sym} 1420 120 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1420 150 0 0 {name=l216 lab=vdd}
T {minimum logic} 1460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 450 0 0 {name=MNDB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 420 0 0 {name=l217 lab=delayb}
C {lab_pin.sym} 1380 450 0 1 {name=l218 lab=delay}
C {lab_pin.sym} 1420 480 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1420 450 0 0 {name=l220 lab=vss}
T {half of PMOS} 1460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 150 0 0 {name=MPDD
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 180 0 0 {name=l221 lab=delay_buffer}
C {lab_pin.sym} 1580 150 0 1 {name=l222 lab=delayb}
C {lab_pin.sym} 1620 120 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1620 150 0 0 {name=l224 lab=vdd}
T {strong, so rppd sets the delay} 1660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 450 0 0 {name=MNDD
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 420 0 0 {name=l225 lab=delay_buffer}
C {lab_pin.sym} 1580 450 0 1 {name=l226 lab=delayb}
C {lab_pin.sym} 1620 480 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1620 450 0 0 {name=l228 lab=vss}
T {half of PMOS} 1660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 150 0 0 {name=RDM
w=1u
l=23u
m=1
b=0
model=rppd
body=vss
spiceprefix=X
}
C {lab_pin.sym} 1800 120 0 0 {name=l229 lab=delay_buffer}
C {lab_pin.sym} 1800 180 0 0 {name=l230 lab=delay2}
T {6 kohm, same as RDL} 1860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 450 0 0 {name=CDM
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 420 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1780 450 0 1 {name=l232 lab=delay2}
C {lab_pin.sym} 1820 480 0 0 {name=l2319 lab=vss}
C {lab_pin.sym} 1820 450 0 0 {name=l2318 lab=vss}
T {gate capacitor, about 45 fF} 1860 440 0 0 0.2 0.2 {}.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 150 0 0 {name=MPDC
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 180 0 0 {name=l233 lab=delay2b}
C {lab_pin.sym} 1980 150 0 1 {name=l234 lab=delay2}
C {lab_pin.sym} 2020 120 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 2020 150 0 0 {name=l236 lab=vdd}
T {minimum logic} 2060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=MNDC
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 420 0 0 {name=l237 lab=delay2b}
C {lab_pin.sym} 1980 450 0 1 {name=l238 lab=delay2}
C {lab_pin.sym} 2020 480 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2020 450 0 0 {name=l240 lab=vss}
T {half of PMOS} 2060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 150 0 0 {name=MPCC
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 180 0 0 {name=l241 lab=clkc}
C {lab_pin.sym} 2180 150 0 1 {name=l242 lab=delay2b}
C {lab_pin.sym} 2220 120 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 2220 150 0 0 {name=l244 lab=vdd}
T {clkc rise into 40 fF} 2260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 450 0 0 {name=MNCC
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 420 0 0 {name=l245 lab=clkc}
C {lab_pin.sym} 2180 450 0 1 {name=l246 lab=delay2b}
C {lab_pin.sym} 2220 480 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 2220 450 0 0 {name=l248 lab=vss}
T {half of PMOS} 2260 440 0 0 0.2 0.2 {}
T {Two RC stages delay both clkc edges by 0.88 ns at tt (0.77 ns at ff, 1.01 ns at ss, 27 C), so clkc is
high from then until the same delay after the next rising clk edge. Each RC settles within its half period,
so the delay does not depend on the previous cycle. Gate capacitors instead of MIM keep the spread to that of rppd.} -200 900 0 0 0.25 0.25 {}
