v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -300 0 0 {name=p1 lab=ibias_p}
C {opin.sym} -400 -260 0 0 {name=p2 lab=ibias_n}
C {opin.sym} -400 -220 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -180 0 1 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 1 {name=p5 lab=vss}
T {beta multiplier} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pg}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {L = 4u, long for mirror accuracy at 1.08 V} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=2u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=pg}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=nr}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {8 units of M1, weak inversion so that the current is PTAT/R} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=nb}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 20 330 0 0 {name=R1 w=0.5e-6 l=65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 300 0 1 {name=l17 lab=nr}
C {lab_pin.sym} 20 360 0 1 {name=l18 lab=vss}
T {rppd at +170 ppm/K instead of rhigh at -2300 ppm/K holds the PTAT current within 0.65 to 1.5 times typical} 60 320 0 0 0.2 0.2 {}
T {start-up} 700 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M10 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 720 30 0 1 {name=l21 lab=sa}
C {lab_pin.sym} 720 0 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M11 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l23 lab=sa}
C {lab_pin.sym} 680 100 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 720 130 0 1 {name=l25 lab=sb}
C {lab_pin.sym} 720 100 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M12 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l27 lab=sb}
C {lab_pin.sym} 680 200 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 720 230 0 1 {name=l29 lab=x}
C {lab_pin.sym} 720 200 0 1 {name=l30 lab=vdd}
T {150 um of minimum-width channel keeps this leg near 40 nA once running} 760 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 330 0 0 {name=M13 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 300 0 1 {name=l31 lab=x}
C {lab_pin.sym} 680 330 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 720 360 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 720 330 0 1 {name=l34 lab=vss}
T {copy of M1, sinks 2.5 uA against the pull-up} 760 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 330 0 0 {name=M14 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 300 0 1 {name=l35 lab=pg}
C {lab_pin.sym} 980 330 0 0 {name=l36 lab=x}
C {lab_pin.sym} 1020 360 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1020 330 0 1 {name=l38 lab=vss}
T {pulls pg low while the core is dead} 1060 320 0 0 0.2 0.2 {}
T {outputs} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M5 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 20 630 0 1 {name=l41 lab=ibias_p}
C {lab_pin.sym} 20 600 0 1 {name=l42 lab=vdd}
T {2 units of M3, 5 uA} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l44 lab=pg}
C {lab_pin.sym} 320 630 0 1 {name=l45 lab=nd}
C {lab_pin.sym} 320 600 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M7 l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l47 lab=nd}
C {lab_pin.sym} 280 800 0 0 {name=l48 lab=nd}
C {lab_pin.sym} 320 830 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l50 lab=vss}
T {own diode in strong inversion, since M1 sits at 0.17 V at fast, too low to mirror} 360 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M8 l=6u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l51 lab=ibias_n}
C {lab_pin.sym} -20 800 0 0 {name=l52 lab=nd}
C {lab_pin.sym} 20 830 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l54 lab=vss}
T {2 units of M7, 5 uA} 40 850 0 0 0.2 0.2 {}
T {decoupling} 700 480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=C1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 1 {name=l55 lab=pg}
C {lab_pin.sym} 700 630 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l57 lab=nd}
C {lab_pin.sym} 900 630 0 1 {name=l58 lab=vss}
T {0.5 pF each} 700 660 0 0 0.2 0.2 {}
T {vcm divider} 1300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=R2 w=0.5e-6 l=84.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1300 30 0 1 {name=l60 lab=d1}
C {sg13g2_pr/rhigh.sym} 1300 100 0 0 {name=R3 w=0.5e-6 l=84.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 70 0 1 {name=l61 lab=d1}
C {lab_pin.sym} 1300 130 0 1 {name=l62 lab=d2}
C {sg13g2_pr/rhigh.sym} 1300 200 0 0 {name=R4 w=0.5e-6 l=84.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 1 {name=l63 lab=d2}
C {lab_pin.sym} 1300 230 0 1 {name=l64 lab=d3}
C {sg13g2_pr/rhigh.sym} 1300 300 0 0 {name=R5 w=0.5e-6 l=84.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 270 0 1 {name=l65 lab=d3}
C {lab_pin.sym} 1300 330 0 1 {name=l66 lab=d4}
C {sg13g2_pr/rhigh.sym} 1300 400 0 0 {name=R6 w=0.5e-6 l=84.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 1 {name=l67 lab=d4}
C {lab_pin.sym} 1300 430 0 1 {name=l68 lab=d5}
C {sg13g2_pr/rhigh.sym} 1300 500 0 0 {name=R7 w=0.5e-6 l=84.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 470 0 1 {name=l69 lab=d5}
C {lab_pin.sym} 1300 530 0 1 {name=l70 lab=vcm}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=R8 w=0.5e-6 l=84.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l71 lab=vcm}
C {lab_pin.sym} 1500 30 0 1 {name=l72 lab=d7}
C {sg13g2_pr/rhigh.sym} 1500 100 0 0 {name=R9 w=0.5e-6 l=84.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 70 0 1 {name=l73 lab=d7}
C {lab_pin.sym} 1500 130 0 1 {name=l74 lab=d8}
C {sg13g2_pr/rhigh.sym} 1500 200 0 0 {name=R10 w=0.5e-6 l=84.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 1 {name=l75 lab=d8}
C {lab_pin.sym} 1500 230 0 1 {name=l76 lab=d9}
C {sg13g2_pr/rhigh.sym} 1500 300 0 0 {name=R11 w=0.5e-6 l=84.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 1 {name=l77 lab=d9}
C {lab_pin.sym} 1500 330 0 1 {name=l78 lab=d10}
C {sg13g2_pr/rhigh.sym} 1500 400 0 0 {name=R12 w=0.5e-6 l=84.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 1 {name=l79 lab=d10}
C {lab_pin.sym} 1500 430 0 1 {name=l80 lab=d11}
C {sg13g2_pr/rhigh.sym} 1500 500 0 0 {name=R13 w=0.5e-6 l=84.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 1 {name=l81 lab=d11}
C {lab_pin.sym} 1500 530 0 1 {name=l82 lab=vss}
T {12 equal segments of 274 kohm, 0.37 uA at tt, 0.64 uA at fast} 1340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 600 0 0 {name=C3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l83 lab=vcm}
C {lab_pin.sym} 1700 630 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1900 600 0 0 {name=C4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 570 0 1 {name=l85 lab=vcm}
C {lab_pin.sym} 1900 630 0 1 {name=l86 lab=vss}
T {split to both rails so that vcm follows vdd/2 on a ramp} 1700 660 0 0 0.2 0.2 {}
