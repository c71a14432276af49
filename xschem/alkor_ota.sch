v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=senp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=senn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ibias_p}
C {ipin.sym} -400 320 0 0 {name=p9 lab=ibias_n}
C {ipin.sym} -400 360 0 0 {name=p10 lab=trim4}
C {ipin.sym} -400 400 0 0 {name=p11 lab=trim3}
C {ipin.sym} -400 440 0 0 {name=p12 lab=trim2}
C {ipin.sym} -400 480 0 0 {name=p13 lab=trim1}
C {ipin.sym} -400 520 0 0 {name=p14 lab=trim0}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=6u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {8 fingers of 3u/6u take the 5 uA from ibias_p, 0.625 uA a finger} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPB l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ibias_n}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=ibias_n}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
T {2 fingers of 6u/1u take the 5 uA into ibias_n, 2.5 uA a finger} 410 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPT l=1u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ibias_n}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vdd}
T {tail 20 uA, 8 fingers, about 60 mV above vdsat at ss 1.08 V -40 C} 730 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M1 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=foldn}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=tail}
T {input pair 80u/1u, long for the drain resistance that the folding node sees, 80 um2 for offset} 1050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M2 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=foldp}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=tail}
T {as M1} 1370 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN1 l=6u w=81u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=foldn}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=ibias_p}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {folding sink 17 uA, 27 fingers, leaves a 5 uA output branch, 4.5 times the full-scale integrator current} 1690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MN2 l=6u w=81u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 lab=foldp}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=ibias_p}
C {lab_pin.sym} 1940 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vss}
T {as MN1} 2010 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=MNC1 l=3u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=vbn2}
C {lab_pin.sym} 2260 30 0 1 {name=l31 lab=foldn}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=vss}
T {nmos cascode 24u/3u, long because this side sets the output resistance} 2330 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNC2 l=3u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=outp}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=vbn2}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=foldp}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=vss}
T {as MNC1} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=MPC1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l37 lab=srcn}
C {lab_pin.sym} 300 260 0 0 {name=l38 lab=vbp2}
C {lab_pin.sym} 340 290 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 340 260 0 1 {name=l40 lab=vdd}
T {pmos cascode 16u/1u} 410 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=MPC2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l41 lab=srcp}
C {lab_pin.sym} 620 260 0 0 {name=l42 lab=vbp2}
C {lab_pin.sym} 660 290 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 660 260 0 1 {name=l44 lab=vdd}
T {as MPC1} 730 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=MPS1 l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 940 260 0 0 {name=l46 lab=vcmfb}
C {lab_pin.sym} 980 290 0 1 {name=l47 lab=srcn}
C {lab_pin.sym} 980 260 0 1 {name=l48 lab=vdd}
T {top source 16 fingers against 8 in MPY, so the dda balances near vcm with a 5 uA branch} 1050 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=MPS2 l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1260 260 0 0 {name=l50 lab=vcmfb}
C {lab_pin.sym} 1300 290 0 1 {name=l51 lab=srcp}
C {lab_pin.sym} 1300 260 0 1 {name=l52 lab=vdd}
T {as MPS1} 1370 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MNT1A l=6u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l53 lab=cs1a}
C {lab_pin.sym} 1580 260 0 0 {name=l54 lab=ibias_p}
C {lab_pin.sym} 1620 290 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1620 260 0 1 {name=l56 lab=vss}
T {two 0.625 uA fingers for each dda half} 1690 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 260 0 0 {name=MNT1B l=6u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 1 {name=l57 lab=cs1b}
C {lab_pin.sym} 1900 260 0 0 {name=l58 lab=ibias_p}
C {lab_pin.sym} 1940 290 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1940 260 0 1 {name=l60 lab=vss}
T {as MNT1A} 2010 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 260 0 0 {name=MNT2A l=6u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 1 {name=l61 lab=cs2a}
C {lab_pin.sym} 2220 260 0 0 {name=l62 lab=ibias_p}
C {lab_pin.sym} 2260 290 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2260 260 0 1 {name=l64 lab=vss}
T {as MNT1A} 2330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNT2B l=6u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l65 lab=cs2b}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=ibias_p}
C {lab_pin.sym} 20 550 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l68 lab=vss}
T {as MNT1A} 90 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=MD1A l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l69 lab=cmx}
C {lab_pin.sym} 300 520 0 0 {name=l70 lab=senp}
C {lab_pin.sym} 340 550 0 1 {name=l71 lab=cs1a}
C {lab_pin.sym} 340 520 0 1 {name=l72 lab=vss}
T {dda pairs in weak inversion, 10u/1u} 410 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=MD1B l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l73 lab=vcmfb}
C {lab_pin.sym} 620 520 0 0 {name=l74 lab=vcm}
C {lab_pin.sym} 660 550 0 1 {name=l75 lab=cs1b}
C {lab_pin.sym} 660 520 0 1 {name=l76 lab=vss}
T {as MD1A} 730 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=MD2A l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l77 lab=cmx}
C {lab_pin.sym} 940 520 0 0 {name=l78 lab=senn}
C {lab_pin.sym} 980 550 0 1 {name=l79 lab=cs2a}
C {lab_pin.sym} 980 520 0 1 {name=l80 lab=vss}
T {as MD1A} 1050 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=MD2B l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l81 lab=vcmfb}
C {lab_pin.sym} 1260 520 0 0 {name=l82 lab=vcm}
C {lab_pin.sym} 1300 550 0 1 {name=l83 lab=cs2b}
C {lab_pin.sym} 1300 520 0 1 {name=l84 lab=vss}
T {as MD1A} 1370 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MPX l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1580 520 0 0 {name=l86 lab=cmx}
C {lab_pin.sym} 1620 550 0 1 {name=l87 lab=cmx}
C {lab_pin.sym} 1620 520 0 1 {name=l88 lab=vdd}
T {dummy load, matches MPY} 1690 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 520 0 0 {name=MPY l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1900 520 0 0 {name=l90 lab=vcmfb}
C {lab_pin.sym} 1940 550 0 1 {name=l91 lab=vcmfb}
C {lab_pin.sym} 1940 520 0 1 {name=l92 lab=vdd}
T {cmfb load, its gate drives the top sources; 1 um keeps the vcmfb pole above 10 MHz} 2010 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 520 0 0 {name=MPB2 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 490 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2220 520 0 0 {name=l94 lab=ibias_n}
C {lab_pin.sym} 2260 550 0 1 {name=l95 lab=vbn2}
C {lab_pin.sym} 2260 520 0 1 {name=l96 lab=vdd}
T {one 2.5 uA finger of MPB} 2330 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNB2 l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l97 lab=vbn2}
C {lab_pin.sym} -20 780 0 0 {name=l98 lab=vbn2}
C {lab_pin.sym} 20 810 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l100 lab=vss}
T {diode sets vbn2 so the folding nodes sit 60 to 90 mV above the sinks' saturation voltage from -40 C to 105 C} 90 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=MNB3 l=6u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l101 lab=vbp2}
C {lab_pin.sym} 300 780 0 0 {name=l102 lab=ibias_p}
C {lab_pin.sym} 340 810 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 340 780 0 1 {name=l104 lab=vss}
T {4 fingers of MNB, 2.5 uA} 410 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=MPB3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 620 780 0 0 {name=l106 lab=vbp2}
C {lab_pin.sym} 660 810 0 1 {name=l107 lab=vbp2}
C {lab_pin.sym} 660 780 0 1 {name=l108 lab=vdd}
T {narrow diode sets vbp2} 730 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=MNTR l=6u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l109 lab=vtrim}
C {lab_pin.sym} 940 780 0 0 {name=l110 lab=ibias_p}
C {lab_pin.sym} 980 810 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 980 780 0 1 {name=l112 lab=vss}
T {trim reference, 2 fingers of MNB give 1.45 uA at tt at this drain voltage} 1050 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 780 0 0 {name=MPTR l=4u w=18u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1260 780 0 0 {name=l114 lab=vtrim}
C {lab_pin.sym} 1300 810 0 1 {name=l115 lab=vtrim}
C {lab_pin.sym} 1300 780 0 1 {name=l116 lab=vdd}
T {18 units, one unit 0.08 uA at tt for a 0.73 mV step} 1370 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=MPU0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1580 780 0 0 {name=l118 lab=vtrim}
C {lab_pin.sym} 1620 810 0 1 {name=l119 lab=tsrc0}
C {lab_pin.sym} 1620 780 0 1 {name=l120 lab=vdd}
T {1 trim units, steered by trim0} 1690 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 780 0 0 {name=MSA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 750 0 1 {name=l121 lab=tsrc0}
C {lab_pin.sym} 1900 780 0 0 {name=l122 lab=trim0}
C {lab_pin.sym} 1940 810 0 1 {name=l123 lab=foldn}
C {lab_pin.sym} 1940 780 0 1 {name=l124 lab=vss}
T {a set bit steers to foldn, which lowers outp - outn} 2010 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 780 0 0 {name=MSB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 750 0 1 {name=l125 lab=tsrc0}
C {lab_pin.sym} 2220 780 0 0 {name=l126 lab=trimb0}
C {lab_pin.sym} 2260 810 0 1 {name=l127 lab=foldp}
C {lab_pin.sym} 2260 780 0 1 {name=l128 lab=vss}
T {as MSA0} 2330 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l129 lab=trimb0}
C {lab_pin.sym} -20 1040 0 0 {name=l130 lab=trim0}
C {lab_pin.sym} 20 1070 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l132 lab=vss}
T {minimum inverter for the complement} 90 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1040 0 0 {name=MIP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 300 1040 0 0 {name=l134 lab=trim0}
C {lab_pin.sym} 340 1070 0 1 {name=l135 lab=trimb0}
C {lab_pin.sym} 340 1040 0 1 {name=l136 lab=vdd}
T {as MIN0} 410 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1040 0 0 {name=MPU1 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 620 1040 0 0 {name=l138 lab=vtrim}
C {lab_pin.sym} 660 1070 0 1 {name=l139 lab=tsrc1}
C {lab_pin.sym} 660 1040 0 1 {name=l140 lab=vdd}
T {2 trim units, steered by trim1} 730 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1040 0 0 {name=MSA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 1 {name=l141 lab=tsrc1}
C {lab_pin.sym} 940 1040 0 0 {name=l142 lab=trim1}
C {lab_pin.sym} 980 1070 0 1 {name=l143 lab=foldn}
C {lab_pin.sym} 980 1040 0 1 {name=l144 lab=vss}
T {a set bit steers to foldn, which lowers outp - outn} 1050 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1040 0 0 {name=MSB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 1 {name=l145 lab=tsrc1}
C {lab_pin.sym} 1260 1040 0 0 {name=l146 lab=trimb1}
C {lab_pin.sym} 1300 1070 0 1 {name=l147 lab=foldp}
C {lab_pin.sym} 1300 1040 0 1 {name=l148 lab=vss}
T {as MSA1} 1370 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l149 lab=trimb1}
C {lab_pin.sym} 1580 1040 0 0 {name=l150 lab=trim1}
C {lab_pin.sym} 1620 1070 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1620 1040 0 1 {name=l152 lab=vss}
T {minimum inverter for the complement} 1690 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1040 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1010 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1900 1040 0 0 {name=l154 lab=trim1}
C {lab_pin.sym} 1940 1070 0 1 {name=l155 lab=trimb1}
C {lab_pin.sym} 1940 1040 0 1 {name=l156 lab=vdd}
T {as MIN1} 2010 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1040 0 0 {name=MPU2 l=4u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1010 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 2220 1040 0 0 {name=l158 lab=vtrim}
C {lab_pin.sym} 2260 1070 0 1 {name=l159 lab=tsrc2}
C {lab_pin.sym} 2260 1040 0 1 {name=l160 lab=vdd}
T {4 trim units, steered by trim2} 2330 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MSA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l161 lab=tsrc2}
C {lab_pin.sym} -20 1300 0 0 {name=l162 lab=trim2}
C {lab_pin.sym} 20 1330 0 1 {name=l163 lab=foldn}
C {lab_pin.sym} 20 1300 0 1 {name=l164 lab=vss}
T {a set bit steers to foldn, which lowers outp - outn} 90 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=MSB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l165 lab=tsrc2}
C {lab_pin.sym} 300 1300 0 0 {name=l166 lab=trimb2}
C {lab_pin.sym} 340 1330 0 1 {name=l167 lab=foldp}
C {lab_pin.sym} 340 1300 0 1 {name=l168 lab=vss}
T {as MSA2} 410 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l169 lab=trimb2}
C {lab_pin.sym} 620 1300 0 0 {name=l170 lab=trim2}
C {lab_pin.sym} 660 1330 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 660 1300 0 1 {name=l172 lab=vss}
T {minimum inverter for the complement} 730 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=MIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 940 1300 0 0 {name=l174 lab=trim2}
C {lab_pin.sym} 980 1330 0 1 {name=l175 lab=trimb2}
C {lab_pin.sym} 980 1300 0 1 {name=l176 lab=vdd}
T {as MIN2} 1050 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1300 0 0 {name=MPU3 l=4u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1260 1300 0 0 {name=l178 lab=vtrim}
C {lab_pin.sym} 1300 1330 0 1 {name=l179 lab=tsrc3}
C {lab_pin.sym} 1300 1300 0 1 {name=l180 lab=vdd}
T {8 trim units, steered by trim3} 1370 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MSA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l181 lab=tsrc3}
C {lab_pin.sym} 1580 1300 0 0 {name=l182 lab=trim3}
C {lab_pin.sym} 1620 1330 0 1 {name=l183 lab=foldn}
C {lab_pin.sym} 1620 1300 0 1 {name=l184 lab=vss}
T {a set bit steers to foldn, which lowers outp - outn} 1690 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1300 0 0 {name=MSB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1270 0 1 {name=l185 lab=tsrc3}
C {lab_pin.sym} 1900 1300 0 0 {name=l186 lab=trimb3}
C {lab_pin.sym} 1940 1330 0 1 {name=l187 lab=foldp}
C {lab_pin.sym} 1940 1300 0 1 {name=l188 lab=vss}
T {as MSA3} 2010 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1300 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1270 0 1 {name=l189 lab=trimb3}
C {lab_pin.sym} 2220 1300 0 0 {name=l190 lab=trim3}
C {lab_pin.sym} 2260 1330 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2260 1300 0 1 {name=l192 lab=vss}
T {minimum inverter for the complement} 2330 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MIP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l194 lab=trim3}
C {lab_pin.sym} 20 1590 0 1 {name=l195 lab=trimb3}
C {lab_pin.sym} 20 1560 0 1 {name=l196 lab=vdd}
T {as MIN3} 90 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1560 0 0 {name=MPU4 l=4u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 300 1560 0 0 {name=l198 lab=vtrim}
C {lab_pin.sym} 340 1590 0 1 {name=l199 lab=tsrc4}
C {lab_pin.sym} 340 1560 0 1 {name=l200 lab=vdd}
T {16 trim units, steered by trim4} 410 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1560 0 0 {name=MSA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 1 {name=l201 lab=tsrc4}
C {lab_pin.sym} 620 1560 0 0 {name=l202 lab=trim4}
C {lab_pin.sym} 660 1590 0 1 {name=l203 lab=foldn}
C {lab_pin.sym} 660 1560 0 1 {name=l204 lab=vss}
T {a set bit steers to foldn, which lowers outp - outn} 730 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1560 0 0 {name=MSB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 1 {name=l205 lab=tsrc4}
C {lab_pin.sym} 940 1560 0 0 {name=l206 lab=trimb4}
C {lab_pin.sym} 980 1590 0 1 {name=l207 lab=foldp}
C {lab_pin.sym} 980 1560 0 1 {name=l208 lab=vss}
T {as MSA4} 1050 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1560 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 1 {name=l209 lab=trimb4}
C {lab_pin.sym} 1260 1560 0 0 {name=l210 lab=trim4}
C {lab_pin.sym} 1300 1590 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1300 1560 0 1 {name=l212 lab=vss}
T {minimum inverter for the complement} 1370 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1560 0 0 {name=MIP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1580 1560 0 0 {name=l214 lab=trim4}
C {lab_pin.sym} 1620 1590 0 1 {name=l215 lab=trimb4}
C {lab_pin.sym} 1620 1560 0 1 {name=l216 lab=vdd}
T {as MIN4} 1690 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1920 1560 0 0 {name=RD1 w=1u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1530 0 0 {name=l217 lab=cs1a}
C {lab_pin.sym} 1920 1590 0 0 {name=l218 lab=cs1b}
T {dda degeneration 137 kohm rhigh, steers fully at about +-0.24 V a side} 1960 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2240 1560 0 0 {name=RD2 w=1u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 1530 0 0 {name=l219 lab=cs2a}
C {lab_pin.sym} 2240 1590 0 0 {name=l220 lab=cs2b}
T {as RD1} 2280 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=CLP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l221 lab=outp}
C {lab_pin.sym} 0 1850 0 0 {name=l222 lab=vss}
T {0.6 pF to ground, the common-mode load} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1820 0 0 {name=CLN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l223 lab=outn}
C {lab_pin.sym} 320 1850 0 0 {name=l224 lab=vss}
T {as CLP} 360 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1820 0 0 {name=CLD model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1790 0 0 {name=l225 lab=outp}
C {lab_pin.sym} 640 1850 0 0 {name=l226 lab=outn}
T {0.73 pF across the outputs loads the differential loop alone, so the cmfb loop crosses over above the clock} 680 1860 0 0 0.2 0.2 {}
T {typed out by xschem/generate/alkor_ota.py, change it there and run it again} -400 2080 0 0 0.2 0.2 {}
