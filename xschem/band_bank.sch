v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
band_bank.sch  binary cap_cmim bank on the six ring nodes
------------------------------------------------------------
Typed out by band_bank.tcl, do not edit by hand.} -40 -300 0 0 0.4 0.4 {}
T {unit cap_cmim 4.0u x 4.0u (24.6 fF). At VCTRL 0.5 V the ring needs
34 fF (slow_cold), 75 fF (typ) and 137 fF (fast_hot) of bank for 915 MHz, which
lands on codes 1.4, 3.0 and 5.6. That leaves 0.9 code (22 fF) to either end
against 4 fF, a fifth of the node wiring estimate, for the drawn core.
Switches 1.4u/0.13u per unit, scaled with the unit, keep its Q above 10 at
305 MHz. The 0.15u/4u pMOS holds an open bottom plate at VCORE through a high
resistance, so the ring swing cannot forward-bias the switch drain.} -40 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA1_0_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=A1}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=PA1_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MSA1_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=PA1_0}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=BAND0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MBA1_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=VCORE}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VCORE}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=PA1_0}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=BAND0}
C {sg13g2_pr/cap_cmim.sym} 0 350 0 0 {name=CA1_1_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 320 0 1 {name=l11 lab=A1}
C {lab_pin.sym} 0 380 0 1 {name=l12 lab=PA1_1}
C {sg13g2_pr/cap_cmim.sym} 0 450 0 0 {name=CA1_1_1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 420 0 1 {name=l13 lab=A1}
C {lab_pin.sym} 0 480 0 1 {name=l14 lab=PA1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MSA1_1 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l15 lab=PA1_1}
C {lab_pin.sym} 20 550 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 20 580 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} -20 550 0 0 {name=l18 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=MBA1_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l19 lab=VCORE}
C {lab_pin.sym} 20 650 0 1 {name=l20 lab=VCORE}
C {lab_pin.sym} 20 680 0 1 {name=l21 lab=PA1_1}
C {lab_pin.sym} -20 650 0 0 {name=l22 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CA1_2_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l23 lab=A1}
C {lab_pin.sym} 0 830 0 1 {name=l24 lab=PA1_2}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CA1_2_1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l25 lab=A1}
C {lab_pin.sym} 0 930 0 1 {name=l26 lab=PA1_2}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CA1_2_2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l27 lab=A1}
C {lab_pin.sym} 0 1030 0 1 {name=l28 lab=PA1_2}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=CA1_2_3 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l29 lab=A1}
C {lab_pin.sym} 0 1130 0 1 {name=l30 lab=PA1_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSA1_2 l=0.13u w=5.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l31 lab=PA1_2}
C {lab_pin.sym} 20 1200 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 20 1230 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l34 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MBA1_2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l35 lab=VCORE}
C {lab_pin.sym} 20 1300 0 1 {name=l36 lab=VCORE}
C {lab_pin.sym} 20 1330 0 1 {name=l37 lab=PA1_2}
C {lab_pin.sym} -20 1300 0 0 {name=l38 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=CA2_0_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 1 {name=l39 lab=A2}
C {lab_pin.sym} 250 30 0 1 {name=l40 lab=PA2_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MSA2_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 1 {name=l41 lab=PA2_0}
C {lab_pin.sym} 270 100 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 270 130 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 230 100 0 0 {name=l44 lab=BAND0}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 200 0 0 {name=MBA2_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l45 lab=VCORE}
C {lab_pin.sym} 270 200 0 1 {name=l46 lab=VCORE}
C {lab_pin.sym} 270 230 0 1 {name=l47 lab=PA2_0}
C {lab_pin.sym} 230 200 0 0 {name=l48 lab=BAND0}
C {sg13g2_pr/cap_cmim.sym} 250 350 0 0 {name=CA2_1_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 320 0 1 {name=l49 lab=A2}
C {lab_pin.sym} 250 380 0 1 {name=l50 lab=PA2_1}
C {sg13g2_pr/cap_cmim.sym} 250 450 0 0 {name=CA2_1_1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 420 0 1 {name=l51 lab=A2}
C {lab_pin.sym} 250 480 0 1 {name=l52 lab=PA2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 550 0 0 {name=MSA2_1 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 520 0 1 {name=l53 lab=PA2_1}
C {lab_pin.sym} 270 550 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 270 580 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 230 550 0 0 {name=l56 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 650 0 0 {name=MBA2_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 620 0 1 {name=l57 lab=VCORE}
C {lab_pin.sym} 270 650 0 1 {name=l58 lab=VCORE}
C {lab_pin.sym} 270 680 0 1 {name=l59 lab=PA2_1}
C {lab_pin.sym} 230 650 0 0 {name=l60 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 250 800 0 0 {name=CA2_2_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 770 0 1 {name=l61 lab=A2}
C {lab_pin.sym} 250 830 0 1 {name=l62 lab=PA2_2}
C {sg13g2_pr/cap_cmim.sym} 250 900 0 0 {name=CA2_2_1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 870 0 1 {name=l63 lab=A2}
C {lab_pin.sym} 250 930 0 1 {name=l64 lab=PA2_2}
C {sg13g2_pr/cap_cmim.sym} 250 1000 0 0 {name=CA2_2_2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 970 0 1 {name=l65 lab=A2}
C {lab_pin.sym} 250 1030 0 1 {name=l66 lab=PA2_2}
C {sg13g2_pr/cap_cmim.sym} 250 1100 0 0 {name=CA2_2_3 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 1070 0 1 {name=l67 lab=A2}
C {lab_pin.sym} 250 1130 0 1 {name=l68 lab=PA2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1200 0 0 {name=MSA2_2 l=0.13u w=5.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1170 0 1 {name=l69 lab=PA2_2}
C {lab_pin.sym} 270 1200 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 270 1230 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 230 1200 0 0 {name=l72 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1300 0 0 {name=MBA2_2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1270 0 1 {name=l73 lab=VCORE}
C {lab_pin.sym} 270 1300 0 1 {name=l74 lab=VCORE}
C {lab_pin.sym} 270 1330 0 1 {name=l75 lab=PA2_2}
C {lab_pin.sym} 230 1300 0 0 {name=l76 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CA3_0_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l77 lab=A3}
C {lab_pin.sym} 500 30 0 1 {name=l78 lab=PA3_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MSA3_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l79 lab=PA3_0}
C {lab_pin.sym} 520 100 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 520 130 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l82 lab=BAND0}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MBA3_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l83 lab=VCORE}
C {lab_pin.sym} 520 200 0 1 {name=l84 lab=VCORE}
C {lab_pin.sym} 520 230 0 1 {name=l85 lab=PA3_0}
C {lab_pin.sym} 480 200 0 0 {name=l86 lab=BAND0}
C {sg13g2_pr/cap_cmim.sym} 500 350 0 0 {name=CA3_1_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 320 0 1 {name=l87 lab=A3}
C {lab_pin.sym} 500 380 0 1 {name=l88 lab=PA3_1}
C {sg13g2_pr/cap_cmim.sym} 500 450 0 0 {name=CA3_1_1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 420 0 1 {name=l89 lab=A3}
C {lab_pin.sym} 500 480 0 1 {name=l90 lab=PA3_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 550 0 0 {name=MSA3_1 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 520 0 1 {name=l91 lab=PA3_1}
C {lab_pin.sym} 520 550 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 520 580 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 480 550 0 0 {name=l94 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 650 0 0 {name=MBA3_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 620 0 1 {name=l95 lab=VCORE}
C {lab_pin.sym} 520 650 0 1 {name=l96 lab=VCORE}
C {lab_pin.sym} 520 680 0 1 {name=l97 lab=PA3_1}
C {lab_pin.sym} 480 650 0 0 {name=l98 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 500 800 0 0 {name=CA3_2_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l99 lab=A3}
C {lab_pin.sym} 500 830 0 1 {name=l100 lab=PA3_2}
C {sg13g2_pr/cap_cmim.sym} 500 900 0 0 {name=CA3_2_1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 1 {name=l101 lab=A3}
C {lab_pin.sym} 500 930 0 1 {name=l102 lab=PA3_2}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=CA3_2_2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l103 lab=A3}
C {lab_pin.sym} 500 1030 0 1 {name=l104 lab=PA3_2}
C {sg13g2_pr/cap_cmim.sym} 500 1100 0 0 {name=CA3_2_3 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1070 0 1 {name=l105 lab=A3}
C {lab_pin.sym} 500 1130 0 1 {name=l106 lab=PA3_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MSA3_2 l=0.13u w=5.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l107 lab=PA3_2}
C {lab_pin.sym} 520 1200 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 520 1230 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 480 1200 0 0 {name=l110 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1300 0 0 {name=MBA3_2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l111 lab=VCORE}
C {lab_pin.sym} 520 1300 0 1 {name=l112 lab=VCORE}
C {lab_pin.sym} 520 1330 0 1 {name=l113 lab=PA3_2}
C {lab_pin.sym} 480 1300 0 0 {name=l114 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=CB1_0_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -30 0 1 {name=l115 lab=B1}
C {lab_pin.sym} 750 30 0 1 {name=l116 lab=PB1_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=MSB1_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 1 {name=l117 lab=PB1_0}
C {lab_pin.sym} 770 100 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 770 130 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 730 100 0 0 {name=l120 lab=BAND0}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 200 0 0 {name=MBB1_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l121 lab=VCORE}
C {lab_pin.sym} 770 200 0 1 {name=l122 lab=VCORE}
C {lab_pin.sym} 770 230 0 1 {name=l123 lab=PB1_0}
C {lab_pin.sym} 730 200 0 0 {name=l124 lab=BAND0}
C {sg13g2_pr/cap_cmim.sym} 750 350 0 0 {name=CB1_1_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 320 0 1 {name=l125 lab=B1}
C {lab_pin.sym} 750 380 0 1 {name=l126 lab=PB1_1}
C {sg13g2_pr/cap_cmim.sym} 750 450 0 0 {name=CB1_1_1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 420 0 1 {name=l127 lab=B1}
C {lab_pin.sym} 750 480 0 1 {name=l128 lab=PB1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 550 0 0 {name=MSB1_1 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 520 0 1 {name=l129 lab=PB1_1}
C {lab_pin.sym} 770 550 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 770 580 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 730 550 0 0 {name=l132 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 650 0 0 {name=MBB1_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 620 0 1 {name=l133 lab=VCORE}
C {lab_pin.sym} 770 650 0 1 {name=l134 lab=VCORE}
C {lab_pin.sym} 770 680 0 1 {name=l135 lab=PB1_1}
C {lab_pin.sym} 730 650 0 0 {name=l136 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 750 800 0 0 {name=CB1_2_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 770 0 1 {name=l137 lab=B1}
C {lab_pin.sym} 750 830 0 1 {name=l138 lab=PB1_2}
C {sg13g2_pr/cap_cmim.sym} 750 900 0 0 {name=CB1_2_1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 870 0 1 {name=l139 lab=B1}
C {lab_pin.sym} 750 930 0 1 {name=l140 lab=PB1_2}
C {sg13g2_pr/cap_cmim.sym} 750 1000 0 0 {name=CB1_2_2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 970 0 1 {name=l141 lab=B1}
C {lab_pin.sym} 750 1030 0 1 {name=l142 lab=PB1_2}
C {sg13g2_pr/cap_cmim.sym} 750 1100 0 0 {name=CB1_2_3 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 1070 0 1 {name=l143 lab=B1}
C {lab_pin.sym} 750 1130 0 1 {name=l144 lab=PB1_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1200 0 0 {name=MSB1_2 l=0.13u w=5.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1170 0 1 {name=l145 lab=PB1_2}
C {lab_pin.sym} 770 1200 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 770 1230 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 730 1200 0 0 {name=l148 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1300 0 0 {name=MBB1_2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1270 0 1 {name=l149 lab=VCORE}
C {lab_pin.sym} 770 1300 0 1 {name=l150 lab=VCORE}
C {lab_pin.sym} 770 1330 0 1 {name=l151 lab=PB1_2}
C {lab_pin.sym} 730 1300 0 0 {name=l152 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CB2_0_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l153 lab=B2}
C {lab_pin.sym} 1000 30 0 1 {name=l154 lab=PB2_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MSB2_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l155 lab=PB2_0}
C {lab_pin.sym} 1020 100 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 1020 130 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 980 100 0 0 {name=l158 lab=BAND0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MBB2_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l159 lab=VCORE}
C {lab_pin.sym} 1020 200 0 1 {name=l160 lab=VCORE}
C {lab_pin.sym} 1020 230 0 1 {name=l161 lab=PB2_0}
C {lab_pin.sym} 980 200 0 0 {name=l162 lab=BAND0}
C {sg13g2_pr/cap_cmim.sym} 1000 350 0 0 {name=CB2_1_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 320 0 1 {name=l163 lab=B2}
C {lab_pin.sym} 1000 380 0 1 {name=l164 lab=PB2_1}
C {sg13g2_pr/cap_cmim.sym} 1000 450 0 0 {name=CB2_1_1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 420 0 1 {name=l165 lab=B2}
C {lab_pin.sym} 1000 480 0 1 {name=l166 lab=PB2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 550 0 0 {name=MSB2_1 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l167 lab=PB2_1}
C {lab_pin.sym} 1020 550 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 1020 580 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 980 550 0 0 {name=l170 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 650 0 0 {name=MBB2_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 620 0 1 {name=l171 lab=VCORE}
C {lab_pin.sym} 1020 650 0 1 {name=l172 lab=VCORE}
C {lab_pin.sym} 1020 680 0 1 {name=l173 lab=PB2_1}
C {lab_pin.sym} 980 650 0 0 {name=l174 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CB2_2_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l175 lab=B2}
C {lab_pin.sym} 1000 830 0 1 {name=l176 lab=PB2_2}
C {sg13g2_pr/cap_cmim.sym} 1000 900 0 0 {name=CB2_2_1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l177 lab=B2}
C {lab_pin.sym} 1000 930 0 1 {name=l178 lab=PB2_2}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=CB2_2_2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l179 lab=B2}
C {lab_pin.sym} 1000 1030 0 1 {name=l180 lab=PB2_2}
C {sg13g2_pr/cap_cmim.sym} 1000 1100 0 0 {name=CB2_2_3 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 1 {name=l181 lab=B2}
C {lab_pin.sym} 1000 1130 0 1 {name=l182 lab=PB2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MSB2_2 l=0.13u w=5.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l183 lab=PB2_2}
C {lab_pin.sym} 1020 1200 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 1020 1230 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 980 1200 0 0 {name=l186 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MBB2_2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l187 lab=VCORE}
C {lab_pin.sym} 1020 1300 0 1 {name=l188 lab=VCORE}
C {lab_pin.sym} 1020 1330 0 1 {name=l189 lab=PB2_2}
C {lab_pin.sym} 980 1300 0 0 {name=l190 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 1250 0 0 0 {name=CB3_0_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 -30 0 1 {name=l191 lab=B3}
C {lab_pin.sym} 1250 30 0 1 {name=l192 lab=PB3_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 100 0 0 {name=MSB3_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 70 0 1 {name=l193 lab=PB3_0}
C {lab_pin.sym} 1270 100 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 1270 130 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1230 100 0 0 {name=l196 lab=BAND0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 200 0 0 {name=MBB3_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 1 {name=l197 lab=VCORE}
C {lab_pin.sym} 1270 200 0 1 {name=l198 lab=VCORE}
C {lab_pin.sym} 1270 230 0 1 {name=l199 lab=PB3_0}
C {lab_pin.sym} 1230 200 0 0 {name=l200 lab=BAND0}
C {sg13g2_pr/cap_cmim.sym} 1250 350 0 0 {name=CB3_1_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 320 0 1 {name=l201 lab=B3}
C {lab_pin.sym} 1250 380 0 1 {name=l202 lab=PB3_1}
C {sg13g2_pr/cap_cmim.sym} 1250 450 0 0 {name=CB3_1_1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 420 0 1 {name=l203 lab=B3}
C {lab_pin.sym} 1250 480 0 1 {name=l204 lab=PB3_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 550 0 0 {name=MSB3_1 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 520 0 1 {name=l205 lab=PB3_1}
C {lab_pin.sym} 1270 550 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 1270 580 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1230 550 0 0 {name=l208 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 650 0 0 {name=MBB3_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 620 0 1 {name=l209 lab=VCORE}
C {lab_pin.sym} 1270 650 0 1 {name=l210 lab=VCORE}
C {lab_pin.sym} 1270 680 0 1 {name=l211 lab=PB3_1}
C {lab_pin.sym} 1230 650 0 0 {name=l212 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 1250 800 0 0 {name=CB3_2_0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 770 0 1 {name=l213 lab=B3}
C {lab_pin.sym} 1250 830 0 1 {name=l214 lab=PB3_2}
C {sg13g2_pr/cap_cmim.sym} 1250 900 0 0 {name=CB3_2_1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 870 0 1 {name=l215 lab=B3}
C {lab_pin.sym} 1250 930 0 1 {name=l216 lab=PB3_2}
C {sg13g2_pr/cap_cmim.sym} 1250 1000 0 0 {name=CB3_2_2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 970 0 1 {name=l217 lab=B3}
C {lab_pin.sym} 1250 1030 0 1 {name=l218 lab=PB3_2}
C {sg13g2_pr/cap_cmim.sym} 1250 1100 0 0 {name=CB3_2_3 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 1070 0 1 {name=l219 lab=B3}
C {lab_pin.sym} 1250 1130 0 1 {name=l220 lab=PB3_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1200 0 0 {name=MSB3_2 l=0.13u w=5.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1170 0 1 {name=l221 lab=PB3_2}
C {lab_pin.sym} 1270 1200 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 1270 1230 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1230 1200 0 0 {name=l224 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1300 0 0 {name=MBB3_2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1270 0 1 {name=l225 lab=VCORE}
C {lab_pin.sym} 1270 1300 0 1 {name=l226 lab=VCORE}
C {lab_pin.sym} 1270 1330 0 1 {name=l227 lab=PB3_2}
C {lab_pin.sym} 1230 1300 0 0 {name=l228 lab=BAND2}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=A1}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=A2}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=A3}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=B1}
C {iopin.sym} -300 20 0 0 {name=p5 lab=B2}
C {iopin.sym} -300 50 0 0 {name=p6 lab=B3}
C {ipin.sym} -300 80 0 0 {name=p7 lab=BAND0}
C {ipin.sym} -300 110 0 0 {name=p8 lab=BAND1}
C {ipin.sym} -300 140 0 0 {name=p9 lab=BAND2}
C {iopin.sym} -300 170 0 0 {name=p10 lab=VCORE}
C {iopin.sym} -300 200 0 0 {name=p11 lab=VSS}
