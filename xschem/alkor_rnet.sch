v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vinp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=vinn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=dacp}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=dacn}
C {iopin.sym} -400 -140 0 1 {name=p5 lab=vgp}
C {iopin.sym} -400 -100 0 1 {name=p6 lab=vgn}
C {iopin.sym} -400 -60 0 1 {name=p7 lab=outp}
C {iopin.sym} -400 -20 0 1 {name=p8 lab=outn}
C {ipin.sym} -400 20 0 0 {name=p9 lab=cal}
C {iopin.sym} -400 60 0 1 {name=p10 lab=vdd}
C {iopin.sym} -400 100 0 1 {name=p11 lab=vss}
T {Rin and Rdac, 4 x 200 kohm each, identical construction} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=1e-6 l=135.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vinp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=ip1}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=R2 w=1e-6 l=135.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l3 lab=ip1}
C {lab_pin.sym} 0 130 0 1 {name=l4 lab=ip2}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R3 w=1e-6 l=135.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=ip2}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=ip3}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R4 w=1e-6 l=135.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l7 lab=ip3}
C {lab_pin.sym} 0 330 0 1 {name=l8 lab=ip}
T {w = 1 um, 200 kohm with heads} -60 360 0 0 0.2 0.2 {}
T {the layout adds a dummy segment at each end of the array with both heads on vss, which LVS drops as shorted, so none is drawn here} -60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=R5 w=1e-6 l=135.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l9 lab=vinn}
C {lab_pin.sym} 200 30 0 1 {name=l10 lab=in1}
C {sg13g2_pr/rhigh.sym} 200 100 0 0 {name=R6 w=1e-6 l=135.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 1 {name=l11 lab=in1}
C {lab_pin.sym} 200 130 0 1 {name=l12 lab=in2}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=R7 w=1e-6 l=135.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l13 lab=in2}
C {lab_pin.sym} 200 230 0 1 {name=l14 lab=in3}
C {sg13g2_pr/rhigh.sym} 200 300 0 0 {name=R8 w=1e-6 l=135.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 1 {name=l15 lab=in3}
C {lab_pin.sym} 200 330 0 1 {name=l16 lab=in}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R9 w=1e-6 l=135.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l17 lab=dacp}
C {lab_pin.sym} 400 30 0 1 {name=l18 lab=dp1}
C {sg13g2_pr/rhigh.sym} 400 100 0 0 {name=R10 w=1e-6 l=135.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 1 {name=l19 lab=dp1}
C {lab_pin.sym} 400 130 0 1 {name=l20 lab=dp2}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=R11 w=1e-6 l=135.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l21 lab=dp2}
C {lab_pin.sym} 400 230 0 1 {name=l22 lab=dp3}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=R12 w=1e-6 l=135.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l23 lab=dp3}
C {lab_pin.sym} 400 330 0 1 {name=l24 lab=dp}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R13 w=1e-6 l=135.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l25 lab=dacn}
C {lab_pin.sym} 600 30 0 1 {name=l26 lab=dn1}
C {sg13g2_pr/rhigh.sym} 600 100 0 0 {name=R14 w=1e-6 l=135.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 1 {name=l27 lab=dn1}
C {lab_pin.sym} 600 130 0 1 {name=l28 lab=dn2}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=R15 w=1e-6 l=135.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 1 {name=l29 lab=dn2}
C {lab_pin.sym} 600 230 0 1 {name=l30 lab=dn3}
C {sg13g2_pr/rhigh.sym} 600 300 0 0 {name=R16 w=1e-6 l=135.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l31 lab=dn3}
C {lab_pin.sym} 600 330 0 1 {name=l32 lab=dn}
T {input switches, open while cal is high} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=ip}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=calb}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=vgn}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l37 lab=ip}
C {lab_pin.sym} 180 600 0 0 {name=l38 lab=cal}
C {lab_pin.sym} 220 630 0 1 {name=l39 lab=vgn}
C {lab_pin.sym} 220 600 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l41 lab=in}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=calb}
C {lab_pin.sym} 420 630 0 1 {name=l43 lab=vgp}
C {lab_pin.sym} 420 600 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l45 lab=in}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=cal}
C {lab_pin.sym} 620 630 0 1 {name=l47 lab=vgp}
C {lab_pin.sym} 620 600 0 1 {name=l48 lab=vdd}
T {2u/0.5u, 1.8 kohm at tt and 2.9 kohm at slow, matched by M5 to M8} 0 660 0 0 0.2 0.2 {}
T {matching switches, always on} 0 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l49 lab=dp}
C {lab_pin.sym} -20 880 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 20 910 0 1 {name=l51 lab=vgn}
C {lab_pin.sym} 20 880 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 880 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l53 lab=dp}
C {lab_pin.sym} 180 880 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 220 910 0 1 {name=l55 lab=vgn}
C {lab_pin.sym} 220 880 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 1 {name=l57 lab=dn}
C {lab_pin.sym} 380 880 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 420 910 0 1 {name=l59 lab=vgp}
C {lab_pin.sym} 420 880 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l61 lab=dn}
C {lab_pin.sym} 580 880 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 620 910 0 1 {name=l63 lab=vgp}
C {lab_pin.sym} 620 880 0 1 {name=l64 lab=vdd}
T {same devices and gate levels as M1 to M4} 0 940 0 0 0.2 0.2 {}
T {input short while cal is high} 900 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l65 lab=ip}
C {lab_pin.sym} 880 600 0 0 {name=l66 lab=cal}
C {lab_pin.sym} 920 630 0 1 {name=l67 lab=in}
C {lab_pin.sym} 920 600 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l69 lab=ip}
C {lab_pin.sym} 1080 600 0 0 {name=l70 lab=calb}
C {lab_pin.sym} 1120 630 0 1 {name=l71 lab=in}
C {lab_pin.sym} 1120 600 0 1 {name=l72 lab=vdd}
T {cal inverter} 900 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 1 {name=l73 lab=calb}
C {lab_pin.sym} 880 880 0 0 {name=l74 lab=cal}
C {lab_pin.sym} 920 910 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 920 880 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 880 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 850 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1080 880 0 0 {name=l78 lab=cal}
C {lab_pin.sym} 1120 910 0 1 {name=l79 lab=calb}
C {lab_pin.sym} 1120 880 0 1 {name=l80 lab=vdd}
T {Cint, 6 pF a side, top plate at the virtual ground} 900 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1 model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l81 lab=vgn}
C {lab_pin.sym} 900 30 0 1 {name=l82 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C3 model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l85 lab=vgp}
C {lab_pin.sym} 1300 30 0 1 {name=l86 lab=outn}
T {bottom plates on the driven outputs, so their substrate capacitance loads the OTA and not the summing nodes} 900 80 0 0 0.2 0.2 {}
