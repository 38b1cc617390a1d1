v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------
cislane_bias.sch    Beta-multiplier bias with start-up
----------------------------------------------------} -200 -500 0 0 0.4 0.4 {}
T {Beta-multiplier core
------------------------} -300 -250 0 0 0.35 0.35 {}
T {Start-up
------------------------} 1200 -250 0 0 0.35 0.35 {}
T {Outputs
------------------------} 2550 -250 0 0 0.35 0.35 {}
C {devices/opin.sym} -400 100 0 0 {name=p1 lab=vbn}
C {devices/opin.sym} -400 140 0 0 {name=p2 lab=vb2}
C {devices/opin.sym} -400 180 0 0 {name=p3 lab=idac}
C {devices/iopin.sym} -400 220 0 0 {name=p6 lab=icomp}
C {devices/iopin.sym} -400 260 0 0 {name=p4 lab=vcca}
C {devices/iopin.sym} -400 300 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l101 sig_type=std_logic lab=vcca}
C {devices/lab_pin.sym} -20 0 0 0 {name=l102 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 30 0 0 {name=l103 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 0 0 0 {name=l104 sig_type=std_logic lab=vcca}
T {4 units of 5 uA, l=2u for low CLM} -40 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP2 l=2u w=5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l105 sig_type=std_logic lab=vcca}
C {devices/lab_pin.sym} 580 0 0 0 {name=l106 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 620 30 0 0 {name=l107 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 0 0 0 {name=l108 sig_type=std_logic lab=vcca}
T {1:1 with MP1} 560 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN2 l=1u w=10u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l109 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -20 300 0 0 {name=l110 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 330 0 0 {name=l111 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 20 300 0 0 {name=l112 sig_type=std_logic lab=vss}
T {K = 8 against MN1} -40 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l113 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 580 300 0 0 {name=l114 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 330 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l116 sig_type=std_logic lab=vss}
T {moderate inversion at 16 uA} 560 355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 30 550 0 0 {name=Rcore w=1u l=22.8u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 30 520 0 0 {name=l117 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 30 580 0 0 {name=l118 sig_type=std_logic lab=vss}
T {6 kohm, 20 uA per branch at tt} -10 605 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 630 550 0 0 {name=Rhold w=0.5u l=48u b=19 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 630 520 0 0 {name=l119 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 630 580 0 0 {name=l120 sig_type=std_logic lab=vss}
T {500 kohm, holds the zero state
against leakage} 590 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 0 0 0 {name=Mpull l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 -30 0 0 {name=l121 sig_type=std_logic lab=vcca}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 30 0 0 {name=l123 sig_type=std_logic lab=start_gate}
C {devices/lab_pin.sym} 1370 0 0 0 {name=l124 sig_type=std_logic lab=vcca}
T {long channel, about 0.5 uA pull-up} 1310 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 300 0 0 {name=Msense l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 270 0 0 {name=l125 sig_type=std_logic lab=start_gate}
C {devices/lab_pin.sym} 1330 300 0 0 {name=l126 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1370 330 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 300 0 0 {name=l128 sig_type=std_logic lab=vss}
T {5 uA, overrides Mpull once the
core runs} 1310 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 0 0 0 {name=Mstart l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 -30 0 0 {name=l129 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1930 0 0 0 {name=l130 sig_type=std_logic lab=start_gate}
C {devices/lab_pin.sym} 1970 30 0 0 {name=l131 sig_type=std_logic lab=start_source}
C {devices/lab_pin.sym} 1970 0 0 0 {name=l132 sig_type=std_logic lab=vss}
T {injects only while the core is off} 1910 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1980 300 0 0 {name=Rstart w=0.5u l=38u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1980 270 0 0 {name=l133 sig_type=std_logic lab=start_source}
C {devices/lab_pin.sym} 1980 330 0 0 {name=l134 sig_type=std_logic lab=ngate}
T {20 kohm, bounds the kick and shows
the start-up current} 1940 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=MPvbn l=2u w=5u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l135 sig_type=std_logic lab=vcca}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l136 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l137 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l138 sig_type=std_logic lab=vcca}
T {16 units, 80 uA at tt, M1 saturated at its 30:1 ratio} 2660 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=MNvbn l=0.5u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l139 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l140 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l142 sig_type=std_logic lab=vss}
T {5 sink units, 16 uA each at tt} 2660 355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3150 300 0 0 {name=Cvbn w=50u l=50u m=2 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 3150 270 0 0 {name=l143 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3150 330 0 0 {name=l144 sig_type=std_logic lab=vss}
T {7.5 pF, quiets vbn under 300 sink
gates} 3110 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3750 0 0 0 {name=MPvb2 l=2u w=5u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3770 -30 0 0 {name=l145 sig_type=std_logic lab=vcca}
C {devices/lab_pin.sym} 3730 0 0 0 {name=l146 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3770 30 0 0 {name=l147 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 3770 0 0 0 {name=l148 sig_type=std_logic lab=vcca}
T {20 units, 100 uA at tt} 3710 55 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3750 550 0 0 {name=Qvb2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3770 520 0 0 {name=l151 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 3730 550 0 0 {name=l152 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 3770 580 0 0 {name=l153 sig_type=std_logic lab=vshift}
C {devices/lab_pin.sym} 3770 550 0 0 {name=l154 sig_type=std_logic lab=vss}
T {one unit, a VBE above vshift,
at a third of Q2 density} 3710 605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 300 0 0 {name=Cvb2 w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 4200 270 0 0 {name=l155 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 4200 330 0 0 {name=l156 sig_type=std_logic lab=vss}
T {1.35 pF, returns Q2 base signal
current} 4160 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 0 0 0 {name=MPdac l=2u w=5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l157 sig_type=std_logic lab=vcca}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l158 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l159 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l160 sig_type=std_logic lab=vcca}
T {3 units, 15 uA into the DAC diode} 4760 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 300 0 0 {name=MNcomp l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 270 0 0 {name=l161 sig_type=std_logic lab=icomp}
C {devices/lab_pin.sym} 5380 300 0 0 {name=l162 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 5420 330 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5420 300 0 0 {name=l164 sig_type=std_logic lab=vss}
T {copy of MN1, sinks 20 uA from the
preamplifier only in test mode} 5360 355 0 0 0.2 0.2 {}
T {Q2 base bias: vshift is VGS(Mw) less VGS(Mf),
about 1.6 VDSsat of M1, so the Q2 emitter follows M1 VDSsat over corners} 6000 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 0 0 0 {name=MPw l=2u w=5u ng=1 m=28 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6020 -30 0 0 {name=l165 sig_type=std_logic lab=vcca}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l166 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 6020 30 0 0 {name=l167 sig_type=std_logic lab=vwide}
C {devices/lab_pin.sym} 6020 0 0 0 {name=l168 sig_type=std_logic lab=vcca}
T {28 units, 140 uA into Mw} 5960 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 300 0 0 {name=Mw l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6020 270 0 0 {name=l169 sig_type=std_logic lab=vwide}
C {devices/lab_pin.sym} 5980 300 0 0 {name=l170 sig_type=std_logic lab=vwide}
C {devices/lab_pin.sym} 6020 330 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6020 300 0 0 {name=l172 sig_type=std_logic lab=vss}
T {one M1 finger at ten times M1 density} 5960 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6600 0 0 0 {name=MPd l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6620 -30 0 0 {name=l173 sig_type=std_logic lab=vcca}
C {devices/lab_pin.sym} 6580 0 0 0 {name=l174 sig_type=std_logic lab=vfollow}
C {devices/lab_pin.sym} 6620 30 0 0 {name=l175 sig_type=std_logic lab=vfollow}
C {devices/lab_pin.sym} 6620 0 0 0 {name=l176 sig_type=std_logic lab=vcca}
T {diode keeps Mf drain within the lv rating} 6560 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 300 0 0 {name=Mf l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6620 270 0 0 {name=l177 sig_type=std_logic lab=vfollow}
C {devices/lab_pin.sym} 6580 300 0 0 {name=l178 sig_type=std_logic lab=vwide}
C {devices/lab_pin.sym} 6620 330 0 0 {name=l179 sig_type=std_logic lab=vshift}
C {devices/lab_pin.sym} 6620 300 0 0 {name=l180 sig_type=std_logic lab=vss}
T {four M1 fingers near M1 density} 6560 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 600 0 0 {name=Ms l=0.5u w=4u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6620 570 0 0 {name=l181 sig_type=std_logic lab=vshift}
C {devices/lab_pin.sym} 6580 600 0 0 {name=l182 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 6620 630 0 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6620 600 0 0 {name=l184 sig_type=std_logic lab=vss}
T {ten vbn units sink Mf and Qvb2} 6560 655 0 0 0.2 0.2 {}
