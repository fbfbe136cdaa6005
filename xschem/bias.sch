v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch  bias mirrors, VCTRL converter and start release
------------------------------------------------------------} -560 -700 0 0 0.4 0.4 {}
T {ports} -540 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -520 -520 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -490 0 0 {name=p2 lab=VCORE}
C {devices/iopin.sym} -520 -460 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} -520 -430 0 0 {name=p4 lab=IREF}
C {devices/ipin.sym} -500 -400 0 0 {name=p5 lab=VREF}
C {devices/ipin.sym} -500 -370 0 0 {name=p6 lab=VCTRL}
C {devices/ipin.sym} -500 -340 0 0 {name=p7 lab=EN}
C {devices/opin.sym} -520 -310 0 0 {name=p8 lab=IOTA}
C {devices/opin.sym} -520 -280 0 0 {name=p9 lab=IBUF}
C {devices/opin.sym} -520 -250 0 0 {name=p10 lab=VTUNE}
C {devices/opin.sym} -520 -220 0 0 {name=p11 lab=RUN}
C {devices/opin.sym} -520 -190 0 0 {name=p12 lab=RUNB}
T {reference and enable} -140 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -340 0 0 {name=R_IREF w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -370 0 1 {name=la1 sig_type=std_logic lab=IREF}
N 0 -310 0 -280 {lab=NI}
N 0 -280 0 -250 {lab=NI}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -220 0 0 {name=MN_IREFC l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -220 0 0 {name=la2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 0 -220 0 1 {name=la3 sig_type=std_logic lab=VSS}
N 0 -190 0 -150 {lab=NIS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -120 0 0 {name=MN_IREF l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 -90 0 1 {name=la4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -120 0 1 {name=la5 sig_type=std_logic lab=VSS}
N -40 -120 -80 -120 {lab=NI}
N -80 -120 -80 -280 {lab=NI}
N -80 -280 0 -280 {lab=NI}
C {devices/lab_pin.sym} -80 -280 0 0 {name=la6 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 0 -170 0 1 {name=la7 sig_type=std_logic lab=NIS}
T {0.5u x 38u, 20 kohm. IREF sits
0.2 V above NI and is the gate
of every nMOS cascode on NI.} 40 -400 0 0 0.2 0.2 {}
T {10u/1u cascode, so the diode
sees the drain voltage of
each mirror it feeds} 40 -260 0 0 0.2 0.2 {}
T {five 1u/2u units, stays
biased while EN is low} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 40 0 0 {name=MP_ENB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 0 10 0 1 {name=la8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 40 0 1 {name=la9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 160 0 0 {name=MN_ENB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 1 {name=la10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 160 0 1 {name=la11 sig_type=std_logic lab=VSS}
N 0 70 0 100 {lab=ENB}
N 0 100 0 130 {lab=ENB}
N 0 100 60 100 {lab=ENB}
C {devices/lab_pin.sym} 60 100 0 1 {name=la12 sig_type=std_logic lab=ENB}
N -40 40 -40 100 {lab=EN}
N -40 100 -40 160 {lab=EN}
N -80 100 -40 100 {lab=EN}
C {devices/lab_pin.sym} -80 100 0 0 {name=la13 sig_type=std_logic lab=EN}
T {VDD mirror} 360 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MN_FEED l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -120 0 0 {name=lb1 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 420 -90 0 1 {name=lb2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -120 0 1 {name=lb3 sig_type=std_logic lab=VSS}
N 420 -150 420 -190 {lab=NFS}
C {devices/lab_pin.sym} 420 -170 0 1 {name=lb4 sig_type=std_logic lab=NFS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -220 0 0 {name=MN_FEEDC l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -220 0 0 {name=lb5 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 420 -220 0 1 {name=lb6 sig_type=std_logic lab=VSS}
N 420 -250 420 -290 {lab=NFEED}
C {devices/lab_pin.sym} 420 -270 0 1 {name=lb7 sig_type=std_logic lab=NFEED}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -320 0 0 {name=MN_FEEDSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -320 0 0 {name=lb8 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 -320 0 1 {name=lb9 sig_type=std_logic lab=VSS}
N 420 -350 420 -410 {lab=PB}
N 420 -410 420 -430 {lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -460 0 0 {name=MP_PB l=0.5u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -490 0 1 {name=lb10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -460 0 1 {name=lb11 sig_type=std_logic lab=VDD}
N 380 -460 340 -460 {lab=PB}
N 340 -460 340 -410 {lab=PB}
N 340 -410 420 -410 {lab=PB}
N 420 -410 580 -410 {lab=PB}
C {devices/lab_pin.sym} 340 -460 0 0 {name=lb12 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -460 0 0 {name=MP_PBOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -490 0 1 {name=lb13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -460 0 1 {name=lb14 sig_type=std_logic lab=VDD}
N 580 -460 600 -460 {lab=VDD}
C {devices/lab_pin.sym} 540 -460 0 0 {name=lb15 sig_type=std_logic lab=EN}
N 580 -430 580 -410 {lab=PB}
T {10 uA, cascoded from IREF} 440 -140 0 0 0.2 0.2 {}
T {five 1u/0.5u units at 2 uA, short
L so PB settles in 5 ns} 300 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -460 0 0 {name=MP_IBUF l=0.5u w=15u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -490 0 1 {name=lb16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -460 0 1 {name=lb17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -460 0 0 {name=lb18 sig_type=std_logic lab=PB}
N 760 -430 760 -390 {lab=NIBUF}
C {devices/lab_pin.sym} 760 -410 0 1 {name=lb19 sig_type=std_logic lab=NIBUF}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -360 0 0 {name=MP_IBUFSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -360 0 1 {name=lb20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -360 0 0 {name=lb21 sig_type=std_logic lab=ENB}
N 760 -330 760 -300 {lab=IBUF}
C {devices/lab_pin.sym} 760 -300 0 1 {name=lb22 sig_type=std_logic lab=IBUF}
T {15 units, 30 uA} 660 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -460 0 0 {name=MP_IOTA l=0.5u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -490 0 1 {name=lb23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -460 0 1 {name=lb24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -460 0 0 {name=lb25 sig_type=std_logic lab=PB}
N 960 -430 960 -390 {lab=NIOTA}
C {devices/lab_pin.sym} 960 -410 0 1 {name=lb26 sig_type=std_logic lab=NIOTA}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -360 0 0 {name=MP_IOTASW l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -360 0 1 {name=lb27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -360 0 0 {name=lb28 sig_type=std_logic lab=ENB}
N 960 -330 960 -300 {lab=IOTA}
C {devices/lab_pin.sym} 960 -300 0 1 {name=lb29 sig_type=std_logic lab=IOTA}
T {five units, 10 uA} 880 -540 0 0 0.2 0.2 {}
T {cascode bias} 1160 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -460 0 0 {name=MP_VCP l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -490 0 1 {name=lc1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -460 0 1 {name=lc2 sig_type=std_logic lab=VDD}
N 1180 -460 1140 -460 {lab=VCP}
N 1140 -460 1140 -410 {lab=VCP}
N 1140 -410 1220 -410 {lab=VCP}
N 1220 -430 1220 -410 {lab=VCP}
N 1220 -410 1220 -390 {lab=VCP}
C {devices/lab_pin.sym} 1140 -460 0 0 {name=lc3 sig_type=std_logic lab=VCP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -360 0 0 {name=MN_VCPSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -360 0 0 {name=lc4 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 -360 0 1 {name=lc5 sig_type=std_logic lab=VSS}
N 1220 -330 1220 -310 {lab=VCPD}
N 1220 -310 1220 -290 {lab=VCPD}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=lc6 sig_type=std_logic lab=VCPD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -260 0 0 {name=MN_VCPC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=lc7 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1220 -260 0 1 {name=lc8 sig_type=std_logic lab=VSS}
N 1220 -230 1220 -210 {lab=VCPS}
N 1220 -210 1220 -190 {lab=VCPS}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=lc9 sig_type=std_logic lab=VCPS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 0 {name=MN_VCP l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=lc10 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=lc11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=lc12 sig_type=std_logic lab=VSS}
T {0.5u/4u at 2 uA, so VCP sits
0.9 V below VDD and each pMOS
cascode leaves 0.3 V across
its mirror device} 1000 -640 0 0 0.2 0.2 {}
T {cascoded, so VCP follows
VDD within 4 mV} 1260 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -460 0 0 {name=MP_VCN l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -490 0 1 {name=lc13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 -460 0 1 {name=lc14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -460 0 0 {name=lc15 sig_type=std_logic lab=PB}
N 1460 -430 1460 -410 {lab=VCN}
N 1460 -410 1460 -390 {lab=VCN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -360 0 0 {name=MN_VCN l=12u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -330 0 1 {name=lc16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 -360 0 1 {name=lc17 sig_type=std_logic lab=VSS}
N 1420 -360 1380 -360 {lab=VCN}
N 1380 -360 1380 -410 {lab=VCN}
N 1380 -410 1460 -410 {lab=VCN}
C {devices/lab_pin.sym} 1380 -360 0 0 {name=lc18 sig_type=std_logic lab=VCN}
T {0.3u/12u at 2 uA, VCN near
0.88 V keeps MN_CONV in
saturation to VCTRL 0.7 V} 1500 -380 0 0 0.2 0.2 {}
T {VCTRL converter and offset} 1760 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -460 0 0 {name=MP_CONV l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -490 0 1 {name=ld1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -460 0 1 {name=ld2 sig_type=std_logic lab=VDD}
N 1780 -460 1740 -460 {lab=PC}
N 1740 -460 1740 -410 {lab=PC}
N 1740 -410 1820 -410 {lab=PC}
N 1820 -430 1820 -410 {lab=PC}
N 1820 -410 1820 -390 {lab=PC}
N 1820 -410 1980 -410 {lab=PC}
C {devices/lab_pin.sym} 1740 -460 0 0 {name=ld3 sig_type=std_logic lab=PC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -460 0 0 {name=MP_PCOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -490 0 1 {name=ld4 sig_type=std_logic lab=VDD}
N 1980 -460 2000 -460 {lab=VDD}
C {devices/lab_pin.sym} 2000 -460 0 1 {name=ld5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 -460 0 0 {name=ld6 sig_type=std_logic lab=EN}
N 1980 -430 1980 -410 {lab=PC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -360 0 0 {name=MN_CONVSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -360 0 0 {name=ld7 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1820 -360 0 1 {name=ld8 sig_type=std_logic lab=VSS}
N 1820 -330 1820 -310 {lab=NCC}
N 1820 -310 1820 -290 {lab=NCC}
C {devices/lab_pin.sym} 1820 -310 0 1 {name=ld9 sig_type=std_logic lab=NCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -260 0 0 {name=MN_CONVC l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -260 0 0 {name=ld10 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1820 -260 0 1 {name=ld11 sig_type=std_logic lab=VSS}
N 1820 -230 1820 -210 {lab=NCD}
N 1820 -210 1820 -190 {lab=NCD}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=ld12 sig_type=std_logic lab=NCD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -160 0 0 {name=MN_CONV l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -160 0 0 {name=ld13 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 1820 -160 0 1 {name=ld14 sig_type=std_logic lab=VSS}
N 1820 -130 1820 -110 {lab=NCS}
N 1820 -110 1820 -90 {lab=NCS}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=ld15 sig_type=std_logic lab=NCS}
C {sg13g2_pr/rppd.sym} 1820 -60 0 0 {name=R_CONV w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1820 -30 1820 -10 {lab=NCL}
N 1820 -10 1820 10 {lab=NCL}
C {devices/lab_pin.sym} 1820 -10 0 1 {name=ld16 sig_type=std_logic lab=NCL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 40 0 0 {name=MN_LIMIT l=2u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 40 0 0 {name=ld17 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 1820 70 0 1 {name=ld18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 40 0 1 {name=ld19 sig_type=std_logic lab=VSS}
T {half scale, cuts in near 0.3 V} 1860 -180 0 0 0.2 0.2 {}
T {5 kohm} 1860 -70 0 0 0.2 0.2 {}
T {36 uA limit} 1860 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -460 0 0 {name=MP_CMIR l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -490 0 1 {name=ld20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -460 0 1 {name=ld21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 -460 0 0 {name=ld22 sig_type=std_logic lab=PC}
N 2180 -430 2180 -410 {lab=NCM}
N 2180 -410 2180 -390 {lab=NCM}
C {devices/lab_pin.sym} 2180 -410 0 1 {name=ld23 sig_type=std_logic lab=NCM}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -360 0 0 {name=MP_CMIRC l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -360 0 1 {name=ld24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 -360 0 0 {name=ld25 sig_type=std_logic lab=VCP}
N 2180 -330 2180 -260 {lab=ND}
N 2180 -260 2380 -260 {lab=ND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -460 0 0 {name=MP_OFFSET l=0.5u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -490 0 1 {name=ld26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -460 0 1 {name=ld27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2340 -460 0 0 {name=ld28 sig_type=std_logic lab=PB}
N 2380 -430 2380 -410 {lab=NOF}
N 2380 -410 2380 -390 {lab=NOF}
C {devices/lab_pin.sym} 2380 -410 0 1 {name=ld29 sig_type=std_logic lab=NOF}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -360 0 0 {name=MP_OFFSETC l=2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -360 0 1 {name=ld30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2340 -360 0 0 {name=ld31 sig_type=std_logic lab=VCP}
N 2380 -330 2380 -260 {lab=ND}
N 2380 -260 2460 -260 {lab=ND}
C {devices/lab_pin.sym} 2460 -260 0 1 {name=ld32 sig_type=std_logic lab=ND}
T {10 uA offset} 2300 -540 0 0 0.2 0.2 {}
T {The cascodes MP_CMIRC, MP_OFFSETC and
MN_CONVC hold their mirrors' drains, so the
tuning current moves 0.3% from VDD 1.14 to
1.32 V, against 2 to 4% without them.} 2120 -200 0 0 0.2 0.2 {}
T {VTUNE sink} 2620 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -120 0 0 {name=MN_SDIO l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 -90 0 1 {name=le1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2660 -120 0 1 {name=le2 sig_type=std_logic lab=VSS}
N 2660 -150 2660 -200 {lab=ND}
N 2620 -120 2580 -120 {lab=ND}
N 2580 -120 2580 -200 {lab=ND}
N 2580 -200 2660 -200 {lab=ND}
N 2660 -200 2780 -200 {lab=ND}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=le3 sig_type=std_logic lab=ND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -120 0 0 {name=MN_SINK l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2860 -90 0 1 {name=le4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2860 -120 0 1 {name=le5 sig_type=std_logic lab=VSS}
N 2820 -120 2780 -120 {lab=ND}
N 2780 -120 2780 -200 {lab=ND}
N 2860 -150 2860 -250 {lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -320 0 0 {name=MP_TUNE l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2860 -350 0 1 {name=le6 sig_type=std_logic lab=VCORE}
C {devices/lab_pin.sym} 2860 -320 0 1 {name=le7 sig_type=std_logic lab=VCORE}
N 2860 -290 2860 -250 {lab=VTUNE}
N 2820 -320 2780 -320 {lab=VTUNE}
N 2780 -320 2780 -250 {lab=VTUNE}
N 2780 -250 2860 -250 {lab=VTUNE}
N 2860 -250 3000 -250 {lab=VTUNE}
C {devices/lab_pin.sym} 2780 -320 0 0 {name=le8 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/cap_cmim.sym} 3000 -220 0 0 {name=C_TUNE model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -190 0 1 {name=le9 sig_type=std_logic lab=VCORE}
T {x2 of MN_SDIO. VTUNE is near 0.12 V
at 29 uA, so the sink is wide and
near weak inversion} 2900 -130 0 0 0.2 0.2 {}
T {matches the ring tuning devices} 2600 -380 0 0 0.2 0.2 {}
T {36u x 36u, 1.9 pF. VTUNE follows
VCORE at 20 MHz, so the ring's
tuning devices see no ripple on
their VSG. The bottom plate is on
VCORE to keep its substrate
parasitic off VTUNE.} 3040 -330 0 0 0.2 0.2 {}
T {release divider} 3280 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3300 -400 0 0 {name=R_HYS w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 -430 0 0 {name=lf1 sig_type=std_logic lab=VCORE}
N 3300 -370 3300 -340 {lab=NH}
N 3300 -340 3300 -330 {lab=NH}
N 3300 -340 3440 -340 {lab=NH}
C {devices/lab_pin.sym} 3300 -340 0 0 {name=lf2 sig_type=std_logic lab=NH}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 -400 0 0 {name=MP_HYS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3440 -430 0 1 {name=lf3 sig_type=std_logic lab=VCORE}
C {devices/lab_pin.sym} 3440 -400 0 1 {name=lf4 sig_type=std_logic lab=VCORE}
C {devices/lab_pin.sym} 3400 -400 0 0 {name=lf5 sig_type=std_logic lab=RUN}
N 3440 -370 3440 -340 {lab=NH}
T {shorted once RUN falls, so the
hold returns only below 0.78 V} 3480 -460 0 0 0.2 0.2 {}
T {four 40 kohm units over ten,
release at 0.84 V} 3340 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 -300 0 0 {name=R_DT1 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 -270 3300 -260 {lab=NT1}
N 3300 -260 3300 -250 {lab=NT1}
C {devices/lab_pin.sym} 3300 -260 0 0 {name=lf6 sig_type=std_logic lab=NT1}
C {sg13g2_pr/rppd.sym} 3300 -220 0 0 {name=R_DT2 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 -190 3300 -180 {lab=NT2}
N 3300 -180 3300 -170 {lab=NT2}
C {devices/lab_pin.sym} 3300 -180 0 0 {name=lf7 sig_type=std_logic lab=NT2}
C {sg13g2_pr/rppd.sym} 3300 -140 0 0 {name=R_DT3 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 -110 3300 -100 {lab=VDIV}
N 3300 -100 3300 -90 {lab=VDIV}
C {devices/lab_pin.sym} 3300 -100 0 0 {name=lf8 sig_type=std_logic lab=VDIV}
C {sg13g2_pr/rppd.sym} 3300 -60 0 0 {name=R_DB1 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 -30 3300 -20 {lab=NB1}
N 3300 -20 3300 -10 {lab=NB1}
C {devices/lab_pin.sym} 3300 -20 0 0 {name=lf9 sig_type=std_logic lab=NB1}
C {sg13g2_pr/rppd.sym} 3300 20 0 0 {name=R_DB2 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 50 3300 60 {lab=NB2}
N 3300 60 3300 70 {lab=NB2}
C {devices/lab_pin.sym} 3300 60 0 0 {name=lf10 sig_type=std_logic lab=NB2}
C {sg13g2_pr/rppd.sym} 3300 100 0 0 {name=R_DB3 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 130 3300 140 {lab=NB3}
N 3300 140 3300 150 {lab=NB3}
C {devices/lab_pin.sym} 3300 140 0 0 {name=lf11 sig_type=std_logic lab=NB3}
C {sg13g2_pr/rppd.sym} 3300 180 0 0 {name=R_DB4 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 210 3300 220 {lab=NB4}
N 3300 220 3300 230 {lab=NB4}
C {devices/lab_pin.sym} 3300 220 0 0 {name=lf12 sig_type=std_logic lab=NB4}
C {sg13g2_pr/rppd.sym} 3300 260 0 0 {name=R_DB5 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 290 3300 300 {lab=NB5}
N 3300 300 3300 310 {lab=NB5}
C {devices/lab_pin.sym} 3300 300 0 0 {name=lf13 sig_type=std_logic lab=NB5}
C {sg13g2_pr/rppd.sym} 3300 340 0 0 {name=R_DB6 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 370 3300 380 {lab=NB6}
N 3300 380 3300 390 {lab=NB6}
C {devices/lab_pin.sym} 3300 380 0 0 {name=lf14 sig_type=std_logic lab=NB6}
C {sg13g2_pr/rppd.sym} 3300 420 0 0 {name=R_DB7 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 450 3300 460 {lab=NB7}
N 3300 460 3300 470 {lab=NB7}
C {devices/lab_pin.sym} 3300 460 0 0 {name=lf15 sig_type=std_logic lab=NB7}
C {sg13g2_pr/rppd.sym} 3300 500 0 0 {name=R_DB8 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 530 3300 540 {lab=NB8}
N 3300 540 3300 550 {lab=NB8}
C {devices/lab_pin.sym} 3300 540 0 0 {name=lf16 sig_type=std_logic lab=NB8}
C {sg13g2_pr/rppd.sym} 3300 580 0 0 {name=R_DB9 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 610 3300 620 {lab=NB9}
N 3300 620 3300 630 {lab=NB9}
C {devices/lab_pin.sym} 3300 620 0 0 {name=lf17 sig_type=std_logic lab=NB9}
C {sg13g2_pr/rppd.sym} 3300 660 0 0 {name=R_DB10 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3300 690 3300 700 {lab=VSS}
N 3300 700 3300 710 {lab=VSS}
C {devices/lab_pin.sym} 3300 700 0 0 {name=lf18 sig_type=std_logic lab=VSS}
T {release comparator} 3680 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -440 0 0 {name=MP_CM l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 -470 0 1 {name=lg1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 -440 0 1 {name=lg2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -440 0 0 {name=MP_CMP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 -470 0 1 {name=lg3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3920 -440 0 1 {name=lg4 sig_type=std_logic lab=VDD}
N 3680 -440 3680 -500 {lab=CM}
N 3680 -500 3800 -500 {lab=CM}
N 3800 -500 3880 -500 {lab=CM}
N 3880 -500 3880 -440 {lab=CM}
N 3800 -500 3800 -380 {lab=CM}
N 3720 -410 3720 -380 {lab=CM}
N 3720 -380 3800 -380 {lab=CM}
N 3720 -380 3720 -350 {lab=CM}
C {devices/lab_pin.sym} 3680 -500 0 0 {name=lg5 sig_type=std_logic lab=CM}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -320 0 0 {name=MN_CDIV l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3680 -320 0 0 {name=lg6 sig_type=std_logic lab=VDIV}
C {devices/lab_pin.sym} 3720 -320 0 1 {name=lg7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -320 0 0 {name=MN_CREF l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3880 -320 0 0 {name=lg8 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3920 -320 0 1 {name=lg9 sig_type=std_logic lab=VSS}
N 3920 -410 3920 -380 {lab=CMP}
N 3920 -380 3920 -350 {lab=CMP}
N 3920 -380 4000 -380 {lab=CMP}
C {devices/lab_pin.sym} 4000 -380 0 1 {name=lg10 sig_type=std_logic lab=CMP}
N 3720 -290 3720 -260 {lab=CT}
N 3920 -290 3920 -260 {lab=CT}
N 3720 -260 3820 -260 {lab=CT}
N 3820 -260 3920 -260 {lab=CT}
N 3820 -260 3820 -230 {lab=CT}
C {devices/lab_pin.sym} 3820 -260 0 0 {name=lg11 sig_type=std_logic lab=CT}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -200 0 0 {name=MN_CTAILSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3780 -200 0 0 {name=lg12 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3820 -200 0 1 {name=lg13 sig_type=std_logic lab=VSS}
N 3820 -170 3820 -150 {lab=NCTS}
N 3820 -150 3820 -130 {lab=NCTS}
C {devices/lab_pin.sym} 3820 -150 0 1 {name=lg14 sig_type=std_logic lab=NCTS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -100 0 0 {name=MN_CTAIL l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3780 -100 0 0 {name=lg15 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 3820 -70 0 1 {name=lg16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 -100 0 1 {name=lg17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 -320 0 0 {name=MN_CMPOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4100 -350 0 1 {name=lg18 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 4060 -320 0 0 {name=lg19 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 4100 -290 0 1 {name=lg20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4100 -320 0 1 {name=lg21 sig_type=std_logic lab=VSS}
T {2 uA} 3860 -110 0 0 0.2 0.2 {}
T {long L for gain, as the trip
point is the inverter threshold} 3560 -260 0 0 0.2 0.2 {}
T {holds CMP low until VDIV passes
VREF, also during a VDD ramp} 3960 -260 0 0 0.2 0.2 {}
T {RUN logic} 4380 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -440 0 0 {name=MP_INV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 -470 0 1 {name=lh1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4420 -440 0 1 {name=lh2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -320 0 0 {name=MN_INV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 -290 0 1 {name=lh3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4420 -320 0 1 {name=lh4 sig_type=std_logic lab=VSS}
N 4380 -440 4380 -380 {lab=CMP}
N 4380 -380 4380 -320 {lab=CMP}
N 4340 -380 4380 -380 {lab=CMP}
C {devices/lab_pin.sym} 4340 -380 0 0 {name=lh5 sig_type=std_logic lab=CMP}
N 4420 -410 4420 -380 {lab=CMPN}
N 4420 -380 4420 -350 {lab=CMPN}
N 4420 -380 4480 -380 {lab=CMPN}
C {devices/lab_pin.sym} 4480 -380 0 1 {name=lh6 sig_type=std_logic lab=CMPN}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -460 0 0 {name=MP_NOR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4720 -550 4720 -490 {lab=NNOR0}
C {devices/lab_pin.sym} 4720 -460 0 1 {name=lh8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4680 -460 0 0 {name=lh9 sig_type=std_logic lab=ENB}
N 4720 -430 4720 -415 {lab=NNOR}
N 4720 -415 4720 -400 {lab=NNOR}
C {devices/lab_pin.sym} 4720 -415 0 1 {name=lh10 sig_type=std_logic lab=NNOR}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -370 0 0 {name=MP_NOR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 -370 0 1 {name=lh11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4680 -370 0 0 {name=lh12 sig_type=std_logic lab=CMPN}
N 4720 -340 4720 -310 {lab=RUNB}
N 4720 -310 4720 -280 {lab=RUNB}
N 4720 -310 4880 -310 {lab=RUNB}
N 4880 -310 4880 -280 {lab=RUNB}
N 4880 -310 4960 -310 {lab=RUNB}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 -250 0 0 {name=MN_NOR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4680 -250 0 0 {name=lh13 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 4720 -220 0 1 {name=lh14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4720 -250 0 1 {name=lh15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4860 -250 0 0 {name=MN_NOR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4840 -250 0 0 {name=lh16 sig_type=std_logic lab=CMPN}
C {devices/lab_pin.sym} 4880 -220 0 1 {name=lh17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4880 -250 0 1 {name=lh18 sig_type=std_logic lab=VSS}
T {RUNB is EN and CMP with
VREF at rest} 4800 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -370 0 0 {name=MP_RUN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 -400 0 1 {name=lh19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5120 -370 0 1 {name=lh20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 -250 0 0 {name=MN_RUN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 -220 0 1 {name=lh21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5120 -250 0 1 {name=lh22 sig_type=std_logic lab=VSS}
N 4960 -310 5080 -310 {lab=RUNB}
N 5080 -370 5080 -310 {lab=RUNB}
N 5080 -310 5080 -250 {lab=RUNB}
C {devices/lab_pin.sym} 4960 -310 0 1 {name=lh23 sig_type=std_logic lab=RUNB}
N 5120 -340 5120 -310 {lab=RUN}
N 5120 -310 5120 -280 {lab=RUN}
N 5120 -310 5180 -310 {lab=RUN}
C {devices/lab_pin.sym} 5180 -310 0 1 {name=lh24 sig_type=std_logic lab=RUN}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -580 0 0 {name=MP_NOR0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 -610 0 1 {name=lh25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4720 -580 0 1 {name=lh26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4680 -580 0 0 {name=lh27 sig_type=std_logic lab=RISING}
C {devices/lab_pin.sym} 4720 -520 0 1 {name=lh28 sig_type=std_logic lab=NNOR0}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 -150 0 0 {name=MN_NOR0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 -180 0 1 {name=lh29 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 4940 -150 0 0 {name=lh30 sig_type=std_logic lab=RISING}
C {devices/lab_pin.sym} 4980 -120 0 1 {name=lh31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4980 -150 0 1 {name=lh32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 120 0 0 {name=MP_RINV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 90 0 1 {name=lh33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4420 120 0 1 {name=lh34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 240 0 0 {name=MN_RINV1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 270 0 1 {name=lh35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4420 240 0 1 {name=lh36 sig_type=std_logic lab=VSS}
N 4380 120 4380 180 {lab=RISE}
N 4380 180 4380 240 {lab=RISE}
N 4340 180 4380 180 {lab=RISE}
C {devices/lab_pin.sym} 4340 180 0 0 {name=lh37 sig_type=std_logic lab=RISE}
N 4420 150 4420 180 {lab=STEADY}
N 4420 180 4420 210 {lab=STEADY}
N 4420 180 4540 180 {lab=STEADY}
C {devices/lab_pin.sym} 4480 180 0 1 {name=lh38 sig_type=std_logic lab=STEADY}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 120 0 0 {name=MP_RINV2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4580 90 0 1 {name=lh39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4580 120 0 1 {name=lh40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 240 0 0 {name=MN_RINV2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4580 270 0 1 {name=lh41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4580 240 0 1 {name=lh42 sig_type=std_logic lab=VSS}
N 4540 120 4540 180 {lab=STEADY}
N 4540 180 4540 240 {lab=STEADY}
N 4580 150 4580 180 {lab=RISING}
N 4580 180 4580 210 {lab=RISING}
N 4580 180 4640 180 {lab=RISING}
C {devices/lab_pin.sym} 4640 180 0 1 {name=lh43 sig_type=std_logic lab=RISING}
T {RISE buffered for the NOR} 4340 40 0 0 0.2 0.2 {}
T {settle detector} 3480 60 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 3540 260 0 0 {name=R_LAG w=0.5u l=34u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3540 230 0 0 {name=li1 sig_type=std_logic lab=VREF}
N 3540 290 3540 340 {lab=VLAG}
N 3540 340 3540 370 {lab=VLAG}
C {devices/lab_pin.sym} 3540 340 0 0 {name=li2 sig_type=std_logic lab=VLAG}
C {sg13g2_pr/cap_cmim.sym} 3540 400 0 0 {name=C_LAG model=cap_cmim w=18.4e-6 l=18.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3540 430 0 0 {name=li3 sig_type=std_logic lab=VSS}
T {90 kohm and 0.5 pF. VLAG trails
VREF by 45 ns, 70 mV behind a
400 ns ramp, and comes within
25 mV of a VREF step in 150 ns,
before VCORE is up from 0 V.} 3420 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 260 0 0 {name=MP_RM l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 230 0 1 {name=li4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 260 0 1 {name=li5 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 260 0 0 {name=MP_RMP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 230 0 1 {name=li6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3920 260 0 1 {name=li7 sig_type=std_logic lab=VDD}
N 3680 260 3680 200 {lab=RM}
N 3680 200 3800 200 {lab=RM}
N 3800 200 3880 200 {lab=RM}
N 3880 200 3880 260 {lab=RM}
N 3800 200 3800 320 {lab=RM}
N 3720 290 3720 320 {lab=RM}
N 3720 320 3800 320 {lab=RM}
N 3720 320 3720 350 {lab=RM}
C {devices/lab_pin.sym} 3680 200 0 0 {name=li8 sig_type=std_logic lab=RM}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 380 0 0 {name=MN_RREF l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3680 380 0 0 {name=li9 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3720 380 0 1 {name=li10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 380 0 0 {name=MN_RLAG l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3880 380 0 0 {name=li11 sig_type=std_logic lab=VLAG}
C {devices/lab_pin.sym} 3920 380 0 1 {name=li12 sig_type=std_logic lab=VSS}
N 3920 290 3920 320 {lab=RISE}
N 3920 320 3920 350 {lab=RISE}
N 3920 320 4000 320 {lab=RISE}
C {devices/lab_pin.sym} 4000 320 0 1 {name=li13 sig_type=std_logic lab=RISE}
N 3720 410 3720 440 {lab=RT}
N 3920 410 3920 440 {lab=RT}
N 3720 440 3820 440 {lab=RT}
N 3820 440 3920 440 {lab=RT}
N 3820 440 3820 470 {lab=RT}
C {devices/lab_pin.sym} 3820 440 0 0 {name=li14 sig_type=std_logic lab=RT}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 500 0 0 {name=MN_RTAILSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3780 500 0 0 {name=li15 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3820 500 0 1 {name=li16 sig_type=std_logic lab=VSS}
N 3820 530 3820 550 {lab=NRTS}
N 3820 550 3820 570 {lab=NRTS}
C {devices/lab_pin.sym} 3820 550 0 1 {name=li17 sig_type=std_logic lab=NRTS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 600 0 0 {name=MN_RTAIL l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3780 600 0 0 {name=li18 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 3820 630 0 1 {name=li19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 600 0 1 {name=li20 sig_type=std_logic lab=VSS}
T {2 uA} 3860 590 0 0 0.2 0.2 {}
T {MN_RLAG is twice MN_RREF, so
RISE falls once VREF is within
about 25 mV of VLAG} 3960 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 260 0 0 {name=MP_RISEOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4100 230 0 1 {name=li21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4100 260 0 1 {name=li22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4060 260 0 0 {name=li23 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 4100 290 0 1 {name=li24 sig_type=std_logic lab=RISE}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 380 0 0 {name=MN_RISEHOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4100 350 0 1 {name=li25 sig_type=std_logic lab=RISE}
C {devices/lab_pin.sym} 4060 380 0 0 {name=li26 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 4100 410 0 1 {name=li27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4100 380 0 1 {name=li28 sig_type=std_logic lab=VSS}
T {RISE held low once released,
so a later VREF step cannot
restore the start state} 4160 340 0 0 0.2 0.2 {}
