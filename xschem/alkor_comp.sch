v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=clk}
C {opin.sym} -700 -180 0 0 {name=p4 lab=q}
C {opin.sym} -700 -140 0 0 {name=p5 lab=qb}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p7 lab=vss}
T {StrongARM comparator with NOR latch} -700 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 450 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 480 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l4 lab=vss}
T {tail 2u, off while clk is low, so no static current} 90 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=M1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l5 lab=drainp}
C {lab_pin.sym} -220 300 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -180 330 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -180 300 0 1 {name=l8 lab=vss}
T {input pair 2u/0.2u, 2.5 to 5.5 fF at each input} -110 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l9 lab=drainn}
C {lab_pin.sym} 180 300 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 330 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 150 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 120 0 1 {name=l13 lab=decp}
C {lab_pin.sym} -220 150 0 0 {name=l14 lab=decn}
C {lab_pin.sym} -180 180 0 1 {name=l15 lab=drainp}
C {lab_pin.sym} -180 150 0 1 {name=l16 lab=vss}
T {latch 1u, minimum length for fast regeneration} -110 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l17 lab=decn}
C {lab_pin.sym} 180 150 0 0 {name=l18 lab=decp}
C {lab_pin.sym} 220 180 0 1 {name=l19 lab=drainn}
C {lab_pin.sym} 220 150 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -220 0 0 0 {name=l22 lab=decn}
C {lab_pin.sym} -180 30 0 1 {name=l23 lab=decp}
C {lab_pin.sym} -180 0 0 1 {name=l24 lab=vdd}
T {latch 1u, as strong as the nmos half} -110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l26 lab=decp}
C {lab_pin.sym} 220 30 0 1 {name=l27 lab=decn}
C {lab_pin.sym} 220 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -520 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} -480 30 0 1 {name=l31 lab=decp}
C {lab_pin.sym} -480 0 0 1 {name=l32 lab=vdd}
T {reset 0.5u, precharges well inside the 250 ns low phase} -410 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 520 30 0 1 {name=l35 lab=decn}
C {lab_pin.sym} 520 0 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 150 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 120 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -520 150 0 0 {name=l38 lab=clk}
C {lab_pin.sym} -480 180 0 1 {name=l39 lab=drainp}
C {lab_pin.sym} -480 150 0 1 {name=l40 lab=vdd}
T {reset 0.5u, clears the pair drains too} -410 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 480 150 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 520 180 0 1 {name=l43 lab=drainn}
C {lab_pin.sym} 520 150 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l46 lab=decp}
C {lab_pin.sym} 820 30 0 1 {name=l47 lab=setp}
C {lab_pin.sym} 820 0 0 1 {name=l48 lab=vdd}
T {inverters 0.6u/0.3u load decp and decn equally in either latch state} 890 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l49 lab=setp}
C {lab_pin.sym} 780 150 0 0 {name=l50 lab=decp}
C {lab_pin.sym} 820 180 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=decn}
C {lab_pin.sym} 1020 30 0 1 {name=l55 lab=setn}
C {lab_pin.sym} 1020 0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l57 lab=setn}
C {lab_pin.sym} 980 150 0 0 {name=l58 lab=decn}
C {lab_pin.sym} 1020 180 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 1320 30 0 1 {name=l63 lab=stackq}
C {lab_pin.sym} 1320 0 0 1 {name=l64 lab=vdd}
T {nor latch 0.6u/0.3u, holds while clk is low} 1390 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 150 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l65 lab=stackq}
C {lab_pin.sym} 1280 150 0 0 {name=l66 lab=setn}
C {lab_pin.sym} 1320 180 0 1 {name=l67 lab=q}
C {lab_pin.sym} 1320 150 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l69 lab=q}
C {lab_pin.sym} 1280 300 0 0 {name=l70 lab=setn}
C {lab_pin.sym} 1320 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l73 lab=q}
C {lab_pin.sym} 1480 300 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 1520 330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l78 lab=q}
C {lab_pin.sym} 1820 30 0 1 {name=l79 lab=stackqb}
C {lab_pin.sym} 1820 0 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 150 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l81 lab=stackqb}
C {lab_pin.sym} 1780 150 0 0 {name=l82 lab=setp}
C {lab_pin.sym} 1820 180 0 1 {name=l83 lab=qb}
C {lab_pin.sym} 1820 150 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 1780 300 0 0 {name=l86 lab=setp}
C {lab_pin.sym} 1820 330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 1980 300 0 0 {name=l90 lab=q}
C {lab_pin.sym} 2020 330 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l92 lab=vss}
T {typed out by xschem/generate/alkor_comp.py, change it there and run it again} -700 -460 0 0 0.2 0.2 {}
