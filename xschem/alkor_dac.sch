v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -800 -260 0 0 {name=p2 lab=db}
C {ipin.sym} -800 -220 0 0 {name=p3 lab=clk}
C {opin.sym} -800 -180 0 0 {name=p4 lab=bit}
C {opin.sym} -800 -140 0 0 {name=p5 lab=dacp}
C {opin.sym} -800 -100 0 0 {name=p6 lab=dacn}
C {iopin.sym} -800 -60 0 0 {name=p7 lab=vref}
C {iopin.sym} -800 -20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -800 20 0 0 {name=p9 lab=vss}
T {falling-edge flip-flop and DAC drivers} -800 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=M0P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -380 30 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} -380 0 0 1 {name=l4 lab=vdd}
T {clock inverters 0.6u/0.3u, about 10 fF on clkb and clkd as drawn} -310 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 120 0 0 {name=M0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 90 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} -420 120 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -380 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -380 120 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=M1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -420 300 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} -380 330 0 1 {name=l11 lab=clkd}
C {lab_pin.sym} -380 300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 420 0 0 {name=M1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 390 0 1 {name=l13 lab=clkd}
C {lab_pin.sym} -420 420 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} -380 450 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -380 420 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=master}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=clkd}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=d}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
T {d and db are both written, so either pattern sets the pair} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l21 lab=master}
C {lab_pin.sym} -20 120 0 0 {name=l22 lab=clkb}
C {lab_pin.sym} 20 150 0 1 {name=l23 lab=d}
C {lab_pin.sym} 20 120 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=masterb}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=clkd}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=db}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=M3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l29 lab=masterb}
C {lab_pin.sym} -20 420 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 20 450 0 1 {name=l31 lab=db}
C {lab_pin.sym} 20 420 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l34 lab=master}
C {lab_pin.sym} 320 30 0 1 {name=l35 lab=holdm1p}
C {lab_pin.sym} 320 0 0 1 {name=l36 lab=vdd}
T {clocked cross-coupled pair, 0.5u/0.3u} 390 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M4PE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l37 lab=holdm1p}
C {lab_pin.sym} 280 100 0 0 {name=l38 lab=clkd}
C {lab_pin.sym} 320 130 0 1 {name=l39 lab=masterb}
C {lab_pin.sym} 320 100 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M4NE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l41 lab=masterb}
C {lab_pin.sym} 280 200 0 0 {name=l42 lab=clkb}
C {lab_pin.sym} 320 230 0 1 {name=l43 lab=holdm1n}
C {lab_pin.sym} 320 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l45 lab=holdm1n}
C {lab_pin.sym} 280 300 0 0 {name=l46 lab=master}
C {lab_pin.sym} 320 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 450 0 0 {name=M5P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 280 450 0 0 {name=l50 lab=masterb}
C {lab_pin.sym} 320 480 0 1 {name=l51 lab=holdm2p}
C {lab_pin.sym} 320 450 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 550 0 0 {name=M5PE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l53 lab=holdm2p}
C {lab_pin.sym} 280 550 0 0 {name=l54 lab=clkd}
C {lab_pin.sym} 320 580 0 1 {name=l55 lab=master}
C {lab_pin.sym} 320 550 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=M5NE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l57 lab=master}
C {lab_pin.sym} 280 650 0 0 {name=l58 lab=clkb}
C {lab_pin.sym} 320 680 0 1 {name=l59 lab=holdm2n}
C {lab_pin.sym} 320 650 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l61 lab=holdm2n}
C {lab_pin.sym} 280 750 0 0 {name=l62 lab=masterb}
C {lab_pin.sym} 320 780 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 750 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 0 0 0 {name=M15P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 530 0 0 0 {name=l66 lab=masterb}
C {lab_pin.sym} 570 30 0 1 {name=l67 lab=transfer}
C {lab_pin.sym} 570 0 0 1 {name=l68 lab=vdd}
T {buffers 0.6u/0.3u stop the slave keeper writing back into the master at the falling edge} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 120 0 0 {name=M15N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 90 0 1 {name=l69 lab=transfer}
C {lab_pin.sym} 530 120 0 0 {name=l70 lab=masterb}
C {lab_pin.sym} 570 150 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 570 120 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 300 0 0 {name=M16P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 270 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 530 300 0 0 {name=l74 lab=master}
C {lab_pin.sym} 570 330 0 1 {name=l75 lab=transferb}
C {lab_pin.sym} 570 300 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 420 0 0 {name=M16N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 390 0 1 {name=l77 lab=transferb}
C {lab_pin.sym} 530 420 0 0 {name=l78 lab=master}
C {lab_pin.sym} 570 450 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 570 420 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l81 lab=slave}
C {lab_pin.sym} 730 0 0 0 {name=l82 lab=clkb}
C {lab_pin.sym} 770 30 0 1 {name=l83 lab=transfer}
C {lab_pin.sym} 770 0 0 1 {name=l84 lab=vss}
T {transmission gates 0.5u, charge a few fF well inside a clock phase} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 120 0 0 {name=M6P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 90 0 1 {name=l85 lab=slave}
C {lab_pin.sym} 730 120 0 0 {name=l86 lab=clkd}
C {lab_pin.sym} 770 150 0 1 {name=l87 lab=transfer}
C {lab_pin.sym} 770 120 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 300 0 0 {name=M7N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 270 0 1 {name=l89 lab=slaveb}
C {lab_pin.sym} 730 300 0 0 {name=l90 lab=clkb}
C {lab_pin.sym} 770 330 0 1 {name=l91 lab=transferb}
C {lab_pin.sym} 770 300 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 420 0 0 {name=M7P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 390 0 1 {name=l93 lab=slaveb}
C {lab_pin.sym} 730 420 0 0 {name=l94 lab=clkd}
C {lab_pin.sym} 770 450 0 1 {name=l95 lab=transferb}
C {lab_pin.sym} 770 420 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M8P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l98 lab=slave}
C {lab_pin.sym} 1020 30 0 1 {name=l99 lab=holds1p}
C {lab_pin.sym} 1020 0 0 1 {name=l100 lab=vdd}
T {slave pair sized as the master} 1090 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M8PE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l101 lab=holds1p}
C {lab_pin.sym} 980 100 0 0 {name=l102 lab=clkb}
C {lab_pin.sym} 1020 130 0 1 {name=l103 lab=slaveb}
C {lab_pin.sym} 1020 100 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M8NE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l105 lab=slaveb}
C {lab_pin.sym} 980 200 0 0 {name=l106 lab=clkd}
C {lab_pin.sym} 1020 230 0 1 {name=l107 lab=holds1n}
C {lab_pin.sym} 1020 200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M8N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l109 lab=holds1n}
C {lab_pin.sym} 980 300 0 0 {name=l110 lab=slave}
C {lab_pin.sym} 1020 330 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=M9P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 980 450 0 0 {name=l114 lab=slaveb}
C {lab_pin.sym} 1020 480 0 1 {name=l115 lab=holds2p}
C {lab_pin.sym} 1020 450 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 550 0 0 {name=M9PE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l117 lab=holds2p}
C {lab_pin.sym} 980 550 0 0 {name=l118 lab=clkb}
C {lab_pin.sym} 1020 580 0 1 {name=l119 lab=slave}
C {lab_pin.sym} 1020 550 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 650 0 0 {name=M9NE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 620 0 1 {name=l121 lab=slave}
C {lab_pin.sym} 980 650 0 0 {name=l122 lab=clkd}
C {lab_pin.sym} 1020 680 0 1 {name=l123 lab=holds2n}
C {lab_pin.sym} 1020 650 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=M9N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=l125 lab=holds2n}
C {lab_pin.sym} 980 750 0 0 {name=l126 lab=slaveb}
C {lab_pin.sym} 1020 780 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1020 750 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M10P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l130 lab=slaveb}
C {lab_pin.sym} 1420 30 0 1 {name=l131 lab=bit}
C {lab_pin.sym} 1420 0 0 1 {name=l132 lab=vdd}
T {bit output 1u/0.5u, drives one kit gate} 1490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=M10N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l133 lab=bit}
C {lab_pin.sym} 1380 120 0 0 {name=l134 lab=slaveb}
C {lab_pin.sym} 1420 150 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1420 120 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=M11P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1380 300 0 0 {name=l138 lab=slaveb}
C {lab_pin.sym} 1420 330 0 1 {name=l139 lab=drivep}
C {lab_pin.sym} 1420 300 0 1 {name=l140 lab=vdd}
T {predrivers 1u/0.5u, switched together} 1490 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 420 0 0 {name=M11N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 390 0 1 {name=l141 lab=drivep}
C {lab_pin.sym} 1380 420 0 0 {name=l142 lab=slaveb}
C {lab_pin.sym} 1420 450 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1420 420 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M12P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l146 lab=slave}
C {lab_pin.sym} 1420 630 0 1 {name=l147 lab=driven}
C {lab_pin.sym} 1420 600 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=M12N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l149 lab=driven}
C {lab_pin.sym} 1380 720 0 0 {name=l150 lab=slave}
C {lab_pin.sym} 1420 750 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1420 720 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M13P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l153 lab=vref}
C {lab_pin.sym} 1780 0 0 0 {name=l154 lab=drivep}
C {lab_pin.sym} 1820 30 0 1 {name=l155 lab=dacp}
C {lab_pin.sym} 1820 0 0 1 {name=l156 lab=vref}
T {drivers 4u/16u, 150 to 230 ohm on either level against 800 kohm} 1890 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=M13N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 1 {name=l157 lab=dacp}
C {lab_pin.sym} 1780 120 0 0 {name=l158 lab=drivep}
C {lab_pin.sym} 1820 150 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1820 120 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M14P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l161 lab=vref}
C {lab_pin.sym} 1780 300 0 0 {name=l162 lab=driven}
C {lab_pin.sym} 1820 330 0 1 {name=l163 lab=dacn}
C {lab_pin.sym} 1820 300 0 1 {name=l164 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 420 0 0 {name=M14N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 390 0 1 {name=l165 lab=dacn}
C {lab_pin.sym} 1780 420 0 0 {name=l166 lab=driven}
C {lab_pin.sym} 1820 450 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1820 420 0 1 {name=l168 lab=vss}
T {typed out by xschem/generate/alkor_dac.py, change it there and run it again} -800 -460 0 0 0.2 0.2 {}
