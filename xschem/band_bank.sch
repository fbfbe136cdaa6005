v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
band_bank.sch  binary cap_cmim bank on the six ring nodes
------------------------------------------------------------} -40 -300 0 0 0.4 0.4 {}
T {Edit band_bank.tcl instead, since it types out this sheet.} 520 -300 0 0 0.25 0.25 {}
T {Unit cap_cmim 4.8u x 4.8u, 30.6 fF a step on the drawn bank at typ and
66.7 fF at code 0. At VCTRL 0.5 V the drawn core lands 915 MHz on code 1 (slow_cold),
3 (typ) and 6 (fast_hot), one code from either end (band_plan, extracted).
Every unit has a switch and a keeper of its own, drawn beside its plate, so
the plate net stays a few um long and adds little in series with an open unit.
Each 1.4u/0.13u switch keeps its unit's Q above 10 at 305 MHz. The 0.15u/4u
pMOS holds an open bottom plate at VCORE through a high resistance, so the
ring swing cannot forward-bias the switch drain.} -40 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA1_0_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=A1}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=PA1_0_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MSA1_0_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=PA1_0_0}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=BAND0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MBA1_0_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=VCORE}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VCORE}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=PA1_0_0}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=BAND0}
C {sg13g2_pr/cap_cmim.sym} 0 350 0 0 {name=CA1_1_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 320 0 1 {name=l11 lab=A1}
C {lab_pin.sym} 0 380 0 1 {name=l12 lab=PA1_1_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MSA1_1_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=PA1_1_0}
C {lab_pin.sym} 20 450 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -20 450 0 0 {name=l16 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=MBA1_1_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l17 lab=VCORE}
C {lab_pin.sym} 20 550 0 1 {name=l18 lab=VCORE}
C {lab_pin.sym} 20 580 0 1 {name=l19 lab=PA1_1_0}
C {lab_pin.sym} -20 550 0 0 {name=l20 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CA1_1_1 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l21 lab=A1}
C {lab_pin.sym} 0 730 0 1 {name=l22 lab=PA1_1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MSA1_1_1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l23 lab=PA1_1_1}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 20 830 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l26 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MBA1_1_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l27 lab=VCORE}
C {lab_pin.sym} 20 900 0 1 {name=l28 lab=VCORE}
C {lab_pin.sym} 20 930 0 1 {name=l29 lab=PA1_1_1}
C {lab_pin.sym} -20 900 0 0 {name=l30 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 0 1050 0 0 {name=CA1_2_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1020 0 1 {name=l31 lab=A1}
C {lab_pin.sym} 0 1080 0 1 {name=l32 lab=PA1_2_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=MSA1_2_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l33 lab=PA1_2_0}
C {lab_pin.sym} 20 1150 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 20 1180 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -20 1150 0 0 {name=l36 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MBA1_2_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l37 lab=VCORE}
C {lab_pin.sym} 20 1250 0 1 {name=l38 lab=VCORE}
C {lab_pin.sym} 20 1280 0 1 {name=l39 lab=PA1_2_0}
C {lab_pin.sym} -20 1250 0 0 {name=l40 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CA1_2_1 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l41 lab=A1}
C {lab_pin.sym} 0 1430 0 1 {name=l42 lab=PA1_2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MSA1_2_1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l43 lab=PA1_2_1}
C {lab_pin.sym} 20 1500 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 20 1530 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} -20 1500 0 0 {name=l46 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MBA1_2_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l47 lab=VCORE}
C {lab_pin.sym} 20 1600 0 1 {name=l48 lab=VCORE}
C {lab_pin.sym} 20 1630 0 1 {name=l49 lab=PA1_2_1}
C {lab_pin.sym} -20 1600 0 0 {name=l50 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 0 1750 0 0 {name=CA1_2_2 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1720 0 1 {name=l51 lab=A1}
C {lab_pin.sym} 0 1780 0 1 {name=l52 lab=PA1_2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1850 0 0 {name=MSA1_2_2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1820 0 1 {name=l53 lab=PA1_2_2}
C {lab_pin.sym} 20 1850 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 20 1880 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} -20 1850 0 0 {name=l56 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1950 0 0 {name=MBA1_2_2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1920 0 1 {name=l57 lab=VCORE}
C {lab_pin.sym} 20 1950 0 1 {name=l58 lab=VCORE}
C {lab_pin.sym} 20 1980 0 1 {name=l59 lab=PA1_2_2}
C {lab_pin.sym} -20 1950 0 0 {name=l60 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CA1_2_3 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 1 {name=l61 lab=A1}
C {lab_pin.sym} 0 2130 0 1 {name=l62 lab=PA1_2_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MSA1_2_3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l63 lab=PA1_2_3}
C {lab_pin.sym} 20 2200 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 20 2230 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} -20 2200 0 0 {name=l66 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=MBA1_2_3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l67 lab=VCORE}
C {lab_pin.sym} 20 2300 0 1 {name=l68 lab=VCORE}
C {lab_pin.sym} 20 2330 0 1 {name=l69 lab=PA1_2_3}
C {lab_pin.sym} -20 2300 0 0 {name=l70 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=CA2_0_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 1 {name=l71 lab=A2}
C {lab_pin.sym} 250 30 0 1 {name=l72 lab=PA2_0_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MSA2_0_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 1 {name=l73 lab=PA2_0_0}
C {lab_pin.sym} 270 100 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 270 130 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 230 100 0 0 {name=l76 lab=BAND0}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 200 0 0 {name=MBA2_0_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l77 lab=VCORE}
C {lab_pin.sym} 270 200 0 1 {name=l78 lab=VCORE}
C {lab_pin.sym} 270 230 0 1 {name=l79 lab=PA2_0_0}
C {lab_pin.sym} 230 200 0 0 {name=l80 lab=BAND0}
C {sg13g2_pr/cap_cmim.sym} 250 350 0 0 {name=CA2_1_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 320 0 1 {name=l81 lab=A2}
C {lab_pin.sym} 250 380 0 1 {name=l82 lab=PA2_1_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 450 0 0 {name=MSA2_1_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 420 0 1 {name=l83 lab=PA2_1_0}
C {lab_pin.sym} 270 450 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 270 480 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 230 450 0 0 {name=l86 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 550 0 0 {name=MBA2_1_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 520 0 1 {name=l87 lab=VCORE}
C {lab_pin.sym} 270 550 0 1 {name=l88 lab=VCORE}
C {lab_pin.sym} 270 580 0 1 {name=l89 lab=PA2_1_0}
C {lab_pin.sym} 230 550 0 0 {name=l90 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 250 700 0 0 {name=CA2_1_1 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 670 0 1 {name=l91 lab=A2}
C {lab_pin.sym} 250 730 0 1 {name=l92 lab=PA2_1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 800 0 0 {name=MSA2_1_1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 770 0 1 {name=l93 lab=PA2_1_1}
C {lab_pin.sym} 270 800 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 270 830 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 230 800 0 0 {name=l96 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 900 0 0 {name=MBA2_1_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 870 0 1 {name=l97 lab=VCORE}
C {lab_pin.sym} 270 900 0 1 {name=l98 lab=VCORE}
C {lab_pin.sym} 270 930 0 1 {name=l99 lab=PA2_1_1}
C {lab_pin.sym} 230 900 0 0 {name=l100 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 250 1050 0 0 {name=CA2_2_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 1020 0 1 {name=l101 lab=A2}
C {lab_pin.sym} 250 1080 0 1 {name=l102 lab=PA2_2_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1150 0 0 {name=MSA2_2_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1120 0 1 {name=l103 lab=PA2_2_0}
C {lab_pin.sym} 270 1150 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 270 1180 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 230 1150 0 0 {name=l106 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1250 0 0 {name=MBA2_2_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1220 0 1 {name=l107 lab=VCORE}
C {lab_pin.sym} 270 1250 0 1 {name=l108 lab=VCORE}
C {lab_pin.sym} 270 1280 0 1 {name=l109 lab=PA2_2_0}
C {lab_pin.sym} 230 1250 0 0 {name=l110 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 250 1400 0 0 {name=CA2_2_1 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 1370 0 1 {name=l111 lab=A2}
C {lab_pin.sym} 250 1430 0 1 {name=l112 lab=PA2_2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1500 0 0 {name=MSA2_2_1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1470 0 1 {name=l113 lab=PA2_2_1}
C {lab_pin.sym} 270 1500 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 270 1530 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 230 1500 0 0 {name=l116 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1600 0 0 {name=MBA2_2_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1570 0 1 {name=l117 lab=VCORE}
C {lab_pin.sym} 270 1600 0 1 {name=l118 lab=VCORE}
C {lab_pin.sym} 270 1630 0 1 {name=l119 lab=PA2_2_1}
C {lab_pin.sym} 230 1600 0 0 {name=l120 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 250 1750 0 0 {name=CA2_2_2 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 1720 0 1 {name=l121 lab=A2}
C {lab_pin.sym} 250 1780 0 1 {name=l122 lab=PA2_2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1850 0 0 {name=MSA2_2_2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1820 0 1 {name=l123 lab=PA2_2_2}
C {lab_pin.sym} 270 1850 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 270 1880 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 230 1850 0 0 {name=l126 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1950 0 0 {name=MBA2_2_2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1920 0 1 {name=l127 lab=VCORE}
C {lab_pin.sym} 270 1950 0 1 {name=l128 lab=VCORE}
C {lab_pin.sym} 270 1980 0 1 {name=l129 lab=PA2_2_2}
C {lab_pin.sym} 230 1950 0 0 {name=l130 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 250 2100 0 0 {name=CA2_2_3 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 2070 0 1 {name=l131 lab=A2}
C {lab_pin.sym} 250 2130 0 1 {name=l132 lab=PA2_2_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2200 0 0 {name=MSA2_2_3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 2170 0 1 {name=l133 lab=PA2_2_3}
C {lab_pin.sym} 270 2200 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 270 2230 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 230 2200 0 0 {name=l136 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2300 0 0 {name=MBA2_2_3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 2270 0 1 {name=l137 lab=VCORE}
C {lab_pin.sym} 270 2300 0 1 {name=l138 lab=VCORE}
C {lab_pin.sym} 270 2330 0 1 {name=l139 lab=PA2_2_3}
C {lab_pin.sym} 230 2300 0 0 {name=l140 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CA3_0_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l141 lab=A3}
C {lab_pin.sym} 500 30 0 1 {name=l142 lab=PA3_0_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MSA3_0_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l143 lab=PA3_0_0}
C {lab_pin.sym} 520 100 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 520 130 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l146 lab=BAND0}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MBA3_0_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l147 lab=VCORE}
C {lab_pin.sym} 520 200 0 1 {name=l148 lab=VCORE}
C {lab_pin.sym} 520 230 0 1 {name=l149 lab=PA3_0_0}
C {lab_pin.sym} 480 200 0 0 {name=l150 lab=BAND0}
C {sg13g2_pr/cap_cmim.sym} 500 350 0 0 {name=CA3_1_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 320 0 1 {name=l151 lab=A3}
C {lab_pin.sym} 500 380 0 1 {name=l152 lab=PA3_1_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=MSA3_1_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l153 lab=PA3_1_0}
C {lab_pin.sym} 520 450 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 520 480 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 480 450 0 0 {name=l156 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 550 0 0 {name=MBA3_1_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 520 0 1 {name=l157 lab=VCORE}
C {lab_pin.sym} 520 550 0 1 {name=l158 lab=VCORE}
C {lab_pin.sym} 520 580 0 1 {name=l159 lab=PA3_1_0}
C {lab_pin.sym} 480 550 0 0 {name=l160 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 500 700 0 0 {name=CA3_1_1 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 670 0 1 {name=l161 lab=A3}
C {lab_pin.sym} 500 730 0 1 {name=l162 lab=PA3_1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MSA3_1_1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l163 lab=PA3_1_1}
C {lab_pin.sym} 520 800 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 520 830 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 480 800 0 0 {name=l166 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MBA3_1_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l167 lab=VCORE}
C {lab_pin.sym} 520 900 0 1 {name=l168 lab=VCORE}
C {lab_pin.sym} 520 930 0 1 {name=l169 lab=PA3_1_1}
C {lab_pin.sym} 480 900 0 0 {name=l170 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 500 1050 0 0 {name=CA3_2_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1020 0 1 {name=l171 lab=A3}
C {lab_pin.sym} 500 1080 0 1 {name=l172 lab=PA3_2_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1150 0 0 {name=MSA3_2_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1120 0 1 {name=l173 lab=PA3_2_0}
C {lab_pin.sym} 520 1150 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 520 1180 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 480 1150 0 0 {name=l176 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1250 0 0 {name=MBA3_2_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1220 0 1 {name=l177 lab=VCORE}
C {lab_pin.sym} 520 1250 0 1 {name=l178 lab=VCORE}
C {lab_pin.sym} 520 1280 0 1 {name=l179 lab=PA3_2_0}
C {lab_pin.sym} 480 1250 0 0 {name=l180 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 500 1400 0 0 {name=CA3_2_1 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1370 0 1 {name=l181 lab=A3}
C {lab_pin.sym} 500 1430 0 1 {name=l182 lab=PA3_2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=MSA3_2_1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 1 {name=l183 lab=PA3_2_1}
C {lab_pin.sym} 520 1500 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 520 1530 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 480 1500 0 0 {name=l186 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1600 0 0 {name=MBA3_2_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l187 lab=VCORE}
C {lab_pin.sym} 520 1600 0 1 {name=l188 lab=VCORE}
C {lab_pin.sym} 520 1630 0 1 {name=l189 lab=PA3_2_1}
C {lab_pin.sym} 480 1600 0 0 {name=l190 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 500 1750 0 0 {name=CA3_2_2 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1720 0 1 {name=l191 lab=A3}
C {lab_pin.sym} 500 1780 0 1 {name=l192 lab=PA3_2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1850 0 0 {name=MSA3_2_2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1820 0 1 {name=l193 lab=PA3_2_2}
C {lab_pin.sym} 520 1850 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 520 1880 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 480 1850 0 0 {name=l196 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1950 0 0 {name=MBA3_2_2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1920 0 1 {name=l197 lab=VCORE}
C {lab_pin.sym} 520 1950 0 1 {name=l198 lab=VCORE}
C {lab_pin.sym} 520 1980 0 1 {name=l199 lab=PA3_2_2}
C {lab_pin.sym} 480 1950 0 0 {name=l200 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 500 2100 0 0 {name=CA3_2_3 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 2070 0 1 {name=l201 lab=A3}
C {lab_pin.sym} 500 2130 0 1 {name=l202 lab=PA3_2_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2200 0 0 {name=MSA3_2_3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2170 0 1 {name=l203 lab=PA3_2_3}
C {lab_pin.sym} 520 2200 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 520 2230 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 480 2200 0 0 {name=l206 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2300 0 0 {name=MBA3_2_3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2270 0 1 {name=l207 lab=VCORE}
C {lab_pin.sym} 520 2300 0 1 {name=l208 lab=VCORE}
C {lab_pin.sym} 520 2330 0 1 {name=l209 lab=PA3_2_3}
C {lab_pin.sym} 480 2300 0 0 {name=l210 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=CB1_0_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -30 0 1 {name=l211 lab=B1}
C {lab_pin.sym} 750 30 0 1 {name=l212 lab=PB1_0_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=MSB1_0_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 1 {name=l213 lab=PB1_0_0}
C {lab_pin.sym} 770 100 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 770 130 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 730 100 0 0 {name=l216 lab=BAND0}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 200 0 0 {name=MBB1_0_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l217 lab=VCORE}
C {lab_pin.sym} 770 200 0 1 {name=l218 lab=VCORE}
C {lab_pin.sym} 770 230 0 1 {name=l219 lab=PB1_0_0}
C {lab_pin.sym} 730 200 0 0 {name=l220 lab=BAND0}
C {sg13g2_pr/cap_cmim.sym} 750 350 0 0 {name=CB1_1_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 320 0 1 {name=l221 lab=B1}
C {lab_pin.sym} 750 380 0 1 {name=l222 lab=PB1_1_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 450 0 0 {name=MSB1_1_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 420 0 1 {name=l223 lab=PB1_1_0}
C {lab_pin.sym} 770 450 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 770 480 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 730 450 0 0 {name=l226 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 550 0 0 {name=MBB1_1_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 520 0 1 {name=l227 lab=VCORE}
C {lab_pin.sym} 770 550 0 1 {name=l228 lab=VCORE}
C {lab_pin.sym} 770 580 0 1 {name=l229 lab=PB1_1_0}
C {lab_pin.sym} 730 550 0 0 {name=l230 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 750 700 0 0 {name=CB1_1_1 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 670 0 1 {name=l231 lab=B1}
C {lab_pin.sym} 750 730 0 1 {name=l232 lab=PB1_1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 800 0 0 {name=MSB1_1_1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 770 0 1 {name=l233 lab=PB1_1_1}
C {lab_pin.sym} 770 800 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 770 830 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 730 800 0 0 {name=l236 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 900 0 0 {name=MBB1_1_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 870 0 1 {name=l237 lab=VCORE}
C {lab_pin.sym} 770 900 0 1 {name=l238 lab=VCORE}
C {lab_pin.sym} 770 930 0 1 {name=l239 lab=PB1_1_1}
C {lab_pin.sym} 730 900 0 0 {name=l240 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 750 1050 0 0 {name=CB1_2_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 1020 0 1 {name=l241 lab=B1}
C {lab_pin.sym} 750 1080 0 1 {name=l242 lab=PB1_2_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1150 0 0 {name=MSB1_2_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1120 0 1 {name=l243 lab=PB1_2_0}
C {lab_pin.sym} 770 1150 0 1 {name=l244 lab=VSS}
C {lab_pin.sym} 770 1180 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 730 1150 0 0 {name=l246 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1250 0 0 {name=MBB1_2_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1220 0 1 {name=l247 lab=VCORE}
C {lab_pin.sym} 770 1250 0 1 {name=l248 lab=VCORE}
C {lab_pin.sym} 770 1280 0 1 {name=l249 lab=PB1_2_0}
C {lab_pin.sym} 730 1250 0 0 {name=l250 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 750 1400 0 0 {name=CB1_2_1 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 1370 0 1 {name=l251 lab=B1}
C {lab_pin.sym} 750 1430 0 1 {name=l252 lab=PB1_2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1500 0 0 {name=MSB1_2_1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1470 0 1 {name=l253 lab=PB1_2_1}
C {lab_pin.sym} 770 1500 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 770 1530 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 730 1500 0 0 {name=l256 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1600 0 0 {name=MBB1_2_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1570 0 1 {name=l257 lab=VCORE}
C {lab_pin.sym} 770 1600 0 1 {name=l258 lab=VCORE}
C {lab_pin.sym} 770 1630 0 1 {name=l259 lab=PB1_2_1}
C {lab_pin.sym} 730 1600 0 0 {name=l260 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 750 1750 0 0 {name=CB1_2_2 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 1720 0 1 {name=l261 lab=B1}
C {lab_pin.sym} 750 1780 0 1 {name=l262 lab=PB1_2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1850 0 0 {name=MSB1_2_2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1820 0 1 {name=l263 lab=PB1_2_2}
C {lab_pin.sym} 770 1850 0 1 {name=l264 lab=VSS}
C {lab_pin.sym} 770 1880 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 730 1850 0 0 {name=l266 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1950 0 0 {name=MBB1_2_2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1920 0 1 {name=l267 lab=VCORE}
C {lab_pin.sym} 770 1950 0 1 {name=l268 lab=VCORE}
C {lab_pin.sym} 770 1980 0 1 {name=l269 lab=PB1_2_2}
C {lab_pin.sym} 730 1950 0 0 {name=l270 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 750 2100 0 0 {name=CB1_2_3 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 2070 0 1 {name=l271 lab=B1}
C {lab_pin.sym} 750 2130 0 1 {name=l272 lab=PB1_2_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2200 0 0 {name=MSB1_2_3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 2170 0 1 {name=l273 lab=PB1_2_3}
C {lab_pin.sym} 770 2200 0 1 {name=l274 lab=VSS}
C {lab_pin.sym} 770 2230 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 730 2200 0 0 {name=l276 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 2300 0 0 {name=MBB1_2_3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 2270 0 1 {name=l277 lab=VCORE}
C {lab_pin.sym} 770 2300 0 1 {name=l278 lab=VCORE}
C {lab_pin.sym} 770 2330 0 1 {name=l279 lab=PB1_2_3}
C {lab_pin.sym} 730 2300 0 0 {name=l280 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CB2_0_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l281 lab=B2}
C {lab_pin.sym} 1000 30 0 1 {name=l282 lab=PB2_0_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MSB2_0_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l283 lab=PB2_0_0}
C {lab_pin.sym} 1020 100 0 1 {name=l284 lab=VSS}
C {lab_pin.sym} 1020 130 0 1 {name=l285 lab=VSS}
C {lab_pin.sym} 980 100 0 0 {name=l286 lab=BAND0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MBB2_0_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l287 lab=VCORE}
C {lab_pin.sym} 1020 200 0 1 {name=l288 lab=VCORE}
C {lab_pin.sym} 1020 230 0 1 {name=l289 lab=PB2_0_0}
C {lab_pin.sym} 980 200 0 0 {name=l290 lab=BAND0}
C {sg13g2_pr/cap_cmim.sym} 1000 350 0 0 {name=CB2_1_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 320 0 1 {name=l291 lab=B2}
C {lab_pin.sym} 1000 380 0 1 {name=l292 lab=PB2_1_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MSB2_1_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l293 lab=PB2_1_0}
C {lab_pin.sym} 1020 450 0 1 {name=l294 lab=VSS}
C {lab_pin.sym} 1020 480 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 980 450 0 0 {name=l296 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 550 0 0 {name=MBB2_1_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l297 lab=VCORE}
C {lab_pin.sym} 1020 550 0 1 {name=l298 lab=VCORE}
C {lab_pin.sym} 1020 580 0 1 {name=l299 lab=PB2_1_0}
C {lab_pin.sym} 980 550 0 0 {name=l300 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 1000 700 0 0 {name=CB2_1_1 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 1 {name=l301 lab=B2}
C {lab_pin.sym} 1000 730 0 1 {name=l302 lab=PB2_1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MSB2_1_1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l303 lab=PB2_1_1}
C {lab_pin.sym} 1020 800 0 1 {name=l304 lab=VSS}
C {lab_pin.sym} 1020 830 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l306 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MBB2_1_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l307 lab=VCORE}
C {lab_pin.sym} 1020 900 0 1 {name=l308 lab=VCORE}
C {lab_pin.sym} 1020 930 0 1 {name=l309 lab=PB2_1_1}
C {lab_pin.sym} 980 900 0 0 {name=l310 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 1000 1050 0 0 {name=CB2_2_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1020 0 1 {name=l311 lab=B2}
C {lab_pin.sym} 1000 1080 0 1 {name=l312 lab=PB2_2_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1150 0 0 {name=MSB2_2_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 1 {name=l313 lab=PB2_2_0}
C {lab_pin.sym} 1020 1150 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 1020 1180 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 980 1150 0 0 {name=l316 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1250 0 0 {name=MBB2_2_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 1 {name=l317 lab=VCORE}
C {lab_pin.sym} 1020 1250 0 1 {name=l318 lab=VCORE}
C {lab_pin.sym} 1020 1280 0 1 {name=l319 lab=PB2_2_0}
C {lab_pin.sym} 980 1250 0 0 {name=l320 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 1000 1400 0 0 {name=CB2_2_1 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 1 {name=l321 lab=B2}
C {lab_pin.sym} 1000 1430 0 1 {name=l322 lab=PB2_2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MSB2_2_1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l323 lab=PB2_2_1}
C {lab_pin.sym} 1020 1500 0 1 {name=l324 lab=VSS}
C {lab_pin.sym} 1020 1530 0 1 {name=l325 lab=VSS}
C {lab_pin.sym} 980 1500 0 0 {name=l326 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=MBB2_2_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l327 lab=VCORE}
C {lab_pin.sym} 1020 1600 0 1 {name=l328 lab=VCORE}
C {lab_pin.sym} 1020 1630 0 1 {name=l329 lab=PB2_2_1}
C {lab_pin.sym} 980 1600 0 0 {name=l330 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 1000 1750 0 0 {name=CB2_2_2 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1720 0 1 {name=l331 lab=B2}
C {lab_pin.sym} 1000 1780 0 1 {name=l332 lab=PB2_2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1850 0 0 {name=MSB2_2_2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1820 0 1 {name=l333 lab=PB2_2_2}
C {lab_pin.sym} 1020 1850 0 1 {name=l334 lab=VSS}
C {lab_pin.sym} 1020 1880 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 980 1850 0 0 {name=l336 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1950 0 0 {name=MBB2_2_2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1920 0 1 {name=l337 lab=VCORE}
C {lab_pin.sym} 1020 1950 0 1 {name=l338 lab=VCORE}
C {lab_pin.sym} 1020 1980 0 1 {name=l339 lab=PB2_2_2}
C {lab_pin.sym} 980 1950 0 0 {name=l340 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 1000 2100 0 0 {name=CB2_2_3 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2070 0 1 {name=l341 lab=B2}
C {lab_pin.sym} 1000 2130 0 1 {name=l342 lab=PB2_2_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2200 0 0 {name=MSB2_2_3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 1 {name=l343 lab=PB2_2_3}
C {lab_pin.sym} 1020 2200 0 1 {name=l344 lab=VSS}
C {lab_pin.sym} 1020 2230 0 1 {name=l345 lab=VSS}
C {lab_pin.sym} 980 2200 0 0 {name=l346 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2300 0 0 {name=MBB2_2_3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 1 {name=l347 lab=VCORE}
C {lab_pin.sym} 1020 2300 0 1 {name=l348 lab=VCORE}
C {lab_pin.sym} 1020 2330 0 1 {name=l349 lab=PB2_2_3}
C {lab_pin.sym} 980 2300 0 0 {name=l350 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 1250 0 0 0 {name=CB3_0_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 -30 0 1 {name=l351 lab=B3}
C {lab_pin.sym} 1250 30 0 1 {name=l352 lab=PB3_0_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 100 0 0 {name=MSB3_0_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 70 0 1 {name=l353 lab=PB3_0_0}
C {lab_pin.sym} 1270 100 0 1 {name=l354 lab=VSS}
C {lab_pin.sym} 1270 130 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 1230 100 0 0 {name=l356 lab=BAND0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 200 0 0 {name=MBB3_0_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 1 {name=l357 lab=VCORE}
C {lab_pin.sym} 1270 200 0 1 {name=l358 lab=VCORE}
C {lab_pin.sym} 1270 230 0 1 {name=l359 lab=PB3_0_0}
C {lab_pin.sym} 1230 200 0 0 {name=l360 lab=BAND0}
C {sg13g2_pr/cap_cmim.sym} 1250 350 0 0 {name=CB3_1_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 320 0 1 {name=l361 lab=B3}
C {lab_pin.sym} 1250 380 0 1 {name=l362 lab=PB3_1_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 450 0 0 {name=MSB3_1_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 420 0 1 {name=l363 lab=PB3_1_0}
C {lab_pin.sym} 1270 450 0 1 {name=l364 lab=VSS}
C {lab_pin.sym} 1270 480 0 1 {name=l365 lab=VSS}
C {lab_pin.sym} 1230 450 0 0 {name=l366 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 550 0 0 {name=MBB3_1_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 520 0 1 {name=l367 lab=VCORE}
C {lab_pin.sym} 1270 550 0 1 {name=l368 lab=VCORE}
C {lab_pin.sym} 1270 580 0 1 {name=l369 lab=PB3_1_0}
C {lab_pin.sym} 1230 550 0 0 {name=l370 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 1250 700 0 0 {name=CB3_1_1 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 670 0 1 {name=l371 lab=B3}
C {lab_pin.sym} 1250 730 0 1 {name=l372 lab=PB3_1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 800 0 0 {name=MSB3_1_1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 770 0 1 {name=l373 lab=PB3_1_1}
C {lab_pin.sym} 1270 800 0 1 {name=l374 lab=VSS}
C {lab_pin.sym} 1270 830 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 1230 800 0 0 {name=l376 lab=BAND1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 900 0 0 {name=MBB3_1_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 870 0 1 {name=l377 lab=VCORE}
C {lab_pin.sym} 1270 900 0 1 {name=l378 lab=VCORE}
C {lab_pin.sym} 1270 930 0 1 {name=l379 lab=PB3_1_1}
C {lab_pin.sym} 1230 900 0 0 {name=l380 lab=BAND1}
C {sg13g2_pr/cap_cmim.sym} 1250 1050 0 0 {name=CB3_2_0 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 1020 0 1 {name=l381 lab=B3}
C {lab_pin.sym} 1250 1080 0 1 {name=l382 lab=PB3_2_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1150 0 0 {name=MSB3_2_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1120 0 1 {name=l383 lab=PB3_2_0}
C {lab_pin.sym} 1270 1150 0 1 {name=l384 lab=VSS}
C {lab_pin.sym} 1270 1180 0 1 {name=l385 lab=VSS}
C {lab_pin.sym} 1230 1150 0 0 {name=l386 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1250 0 0 {name=MBB3_2_0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1220 0 1 {name=l387 lab=VCORE}
C {lab_pin.sym} 1270 1250 0 1 {name=l388 lab=VCORE}
C {lab_pin.sym} 1270 1280 0 1 {name=l389 lab=PB3_2_0}
C {lab_pin.sym} 1230 1250 0 0 {name=l390 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 1250 1400 0 0 {name=CB3_2_1 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 1370 0 1 {name=l391 lab=B3}
C {lab_pin.sym} 1250 1430 0 1 {name=l392 lab=PB3_2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1500 0 0 {name=MSB3_2_1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1470 0 1 {name=l393 lab=PB3_2_1}
C {lab_pin.sym} 1270 1500 0 1 {name=l394 lab=VSS}
C {lab_pin.sym} 1270 1530 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} 1230 1500 0 0 {name=l396 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1600 0 0 {name=MBB3_2_1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1570 0 1 {name=l397 lab=VCORE}
C {lab_pin.sym} 1270 1600 0 1 {name=l398 lab=VCORE}
C {lab_pin.sym} 1270 1630 0 1 {name=l399 lab=PB3_2_1}
C {lab_pin.sym} 1230 1600 0 0 {name=l400 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 1250 1750 0 0 {name=CB3_2_2 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 1720 0 1 {name=l401 lab=B3}
C {lab_pin.sym} 1250 1780 0 1 {name=l402 lab=PB3_2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1850 0 0 {name=MSB3_2_2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1820 0 1 {name=l403 lab=PB3_2_2}
C {lab_pin.sym} 1270 1850 0 1 {name=l404 lab=VSS}
C {lab_pin.sym} 1270 1880 0 1 {name=l405 lab=VSS}
C {lab_pin.sym} 1230 1850 0 0 {name=l406 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1950 0 0 {name=MBB3_2_2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1920 0 1 {name=l407 lab=VCORE}
C {lab_pin.sym} 1270 1950 0 1 {name=l408 lab=VCORE}
C {lab_pin.sym} 1270 1980 0 1 {name=l409 lab=PB3_2_2}
C {lab_pin.sym} 1230 1950 0 0 {name=l410 lab=BAND2}
C {sg13g2_pr/cap_cmim.sym} 1250 2100 0 0 {name=CB3_2_3 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 2070 0 1 {name=l411 lab=B3}
C {lab_pin.sym} 1250 2130 0 1 {name=l412 lab=PB3_2_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 2200 0 0 {name=MSB3_2_3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 2170 0 1 {name=l413 lab=PB3_2_3}
C {lab_pin.sym} 1270 2200 0 1 {name=l414 lab=VSS}
C {lab_pin.sym} 1270 2230 0 1 {name=l415 lab=VSS}
C {lab_pin.sym} 1230 2200 0 0 {name=l416 lab=BAND2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 2300 0 0 {name=MBB3_2_3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 2270 0 1 {name=l417 lab=VCORE}
C {lab_pin.sym} 1270 2300 0 1 {name=l418 lab=VCORE}
C {lab_pin.sym} 1270 2330 0 1 {name=l419 lab=PB3_2_3}
C {lab_pin.sym} 1230 2300 0 0 {name=l420 lab=BAND2}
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
