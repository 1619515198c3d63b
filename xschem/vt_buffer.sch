v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
  vt_buffer.sch   tank buffer with CMOS LO and divider clock
---------------------------------------------------------------------------} -800 -1700 0 0 0.3 0.3 {}
C {iopin.sym} -800 -1540 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -800 -1520 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -800 -1500 0 0 {name=p3 lab=NBIAS}
C {opin.sym} -800 -1480 0 0 {name=p4 lab=LOP}
C {opin.sym} -800 -1460 0 0 {name=p5 lab=LON}
C {opin.sym} -800 -1440 0 0 {name=p6 lab=CKO}
C {iopin.sym} -800 -1420 0 0 {name=p7 lab=VDD}
C {iopin.sym} -800 -1400 0 0 {name=p8 lab=VSS}
T {Gate bias} -460 -1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -1000 0 0 {name=MNB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -1030 0 1 {name=l1 lab=PD}
C {lab_pin.sym} -420 -1000 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} -380 -970 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -380 -1000 0 1 {name=l4 lab=VSS}
T {one NBIAS finger: 10 uA} -340 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -1250 0 0 {name=MPD l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -1280 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -420 -1250 0 0 {name=l6 lab=PD}
C {lab_pin.sym} -380 -1220 0 1 {name=l7 lab=PD}
C {lab_pin.sym} -380 -1250 0 1 {name=l8 lab=VDD}
T {2 x 1 um at 0.5 um: diode for MNB} -340 -1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1250 0 0 {name=MPM l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -1280 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 80 -1250 0 0 {name=l10 lab=PD}
C {lab_pin.sym} 120 -1220 0 1 {name=l11 lab=VG}
C {lab_pin.sym} 120 -1250 0 1 {name=l12 lab=VDD}
T {same as MPD: 10 uA into MD} 160 -1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1000 0 0 {name=MD l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -1030 0 1 {name=l13 lab=VG}
C {lab_pin.sym} 80 -1000 0 0 {name=l14 lab=VG}
C {lab_pin.sym} 120 -970 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 -1000 0 1 {name=l16 lab=VSS}
T {1.2 um at 0.13 um: one tenth of M1, so
each pair device rests near ten times
the 10 uA of MD} 160 -1020 0 0 0.2 0.2 {}
T {Input coupling} 540 -1380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -1250 0 0 {name=CIP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -1280 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} 600 -1220 0 1 {name=l18 lab=GP}
T {8 x 8 um, 98 fF: several times the gate
load, so most of the swing reaches M1
while the tank sees about 16 fF} 640 -1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -1000 0 0 {name=CIN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -1030 0 1 {name=l19 lab=OUTN}
C {lab_pin.sym} 600 -970 0 1 {name=l20 lab=GN}
T {same as CIP} 640 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -1250 0 0 {name=CWP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 -1280 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 1100 -1220 0 1 {name=l22 lab=VSS}
T {3 fF: estimated tank wiring} 1140 -1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -1000 0 0 {name=CWN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 -1030 0 1 {name=l23 lab=OUTN}
C {lab_pin.sym} 1100 -970 0 1 {name=l24 lab=VSS}
T {same as CWP} 1140 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -1250 0 0 {name=RBP w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -1280 0 1 {name=l25 lab=GP}
C {lab_pin.sym} 1600 -1220 0 1 {name=l26 lab=VG}
T {20/0.5 um, 10 kOhm: high-pass near
160 MHz, adds about 10 kOhm per side
across the tank} 1640 -1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -1000 0 0 {name=RBN w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -1030 0 1 {name=l27 lab=GN}
C {lab_pin.sym} 1600 -970 0 1 {name=l28 lab=VG}
T {same as RBP} 1640 -1020 0 0 0.2 0.2 {}
T {Pseudo-differential pair with resistor loads} -60 -880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -750 0 0 {name=M1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -780 0 1 {name=l29 lab=AN}
C {lab_pin.sym} -20 -750 0 0 {name=l30 lab=GP}
C {lab_pin.sym} 20 -720 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 -750 0 1 {name=l32 lab=VSS}
T {12 um: no tail, so AN swings from
near ground to 0.85 V at slow_cold} 60 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -750 0 0 {name=M2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -780 0 1 {name=l33 lab=AP}
C {lab_pin.sym} 480 -750 0 0 {name=l34 lab=GN}
C {lab_pin.sym} 520 -720 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 520 -750 0 1 {name=l36 lab=VSS}
T {same as M1} 560 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -750 0 0 {name=RLN w=1e-6 l=7.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -780 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1100 -720 0 1 {name=l38 lab=AN}
T {7.5/1 um, 2 kOhm: RC near 40 ps, so AN
still swings 0.8 V at 3.8 GHz} 1140 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -750 0 0 {name=RLP w=1e-6 l=7.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -780 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1600 -720 0 1 {name=l40 lab=AP}
T {same as RLN} 1640 -770 0 0 0.2 0.2 {}
T {LOP path: self-biased inverter, predriver, driver} -60 -580 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -450 0 0 {name=CAP model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -480 0 1 {name=l41 lab=AN}
C {lab_pin.sym} 0 -420 0 1 {name=l42 lab=BP}
T {9 x 9 um, 120 fF: ten times the
inverter gate} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -450 0 0 {name=RFP w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -480 0 1 {name=l43 lab=CP}
C {lab_pin.sym} 500 -420 0 1 {name=l44 lab=BP}
T {40/0.5 um, 20 kOhm: self-bias at
the trip point, high-pass near 140 MHz} 540 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -450 0 0 {name=MN1P l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -480 0 1 {name=l45 lab=CP}
C {lab_pin.sym} 980 -450 0 0 {name=l46 lab=BP}
C {lab_pin.sym} 1020 -420 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 -450 0 1 {name=l48 lab=VSS}
T {4 um: at slow_cold both devices sit
near threshold at the trip point, so
only a 0.7 V input swing switches it} 1060 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -450 0 0 {name=MP1P l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -480 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1480 -450 0 0 {name=l50 lab=BP}
C {lab_pin.sym} 1520 -420 0 1 {name=l51 lab=CP}
C {lab_pin.sym} 1520 -450 0 1 {name=l52 lab=VDD}
T {8 um: twice MN1P} 1560 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -450 0 0 {name=MN2P l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -480 0 1 {name=l53 lab=DP}
C {lab_pin.sym} 1980 -450 0 0 {name=l54 lab=CP}
C {lab_pin.sym} 2020 -420 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2020 -450 0 1 {name=l56 lab=VSS}
T {6 um: predriver, fanout 3} 2060 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -450 0 0 {name=MP2P l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -480 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2480 -450 0 0 {name=l58 lab=CP}
C {lab_pin.sym} 2520 -420 0 1 {name=l59 lab=DP}
C {lab_pin.sym} 2520 -450 0 1 {name=l60 lab=VDD}
T {12 um: twice MN2P} 2560 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -450 0 0 {name=MN3P l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -480 0 1 {name=l61 lab=LOP}
C {lab_pin.sym} 2980 -450 0 0 {name=l62 lab=DP}
C {lab_pin.sym} 3020 -420 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 3020 -450 0 1 {name=l64 lab=VSS}
T {12 um: full swing into 100 fF
at 3.4 GHz at slow_cold} 3060 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -450 0 0 {name=MP3P l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -480 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 3480 -450 0 0 {name=l66 lab=DP}
C {lab_pin.sym} 3520 -420 0 1 {name=l67 lab=LOP}
C {lab_pin.sym} 3520 -450 0 1 {name=l68 lab=VDD}
T {24 um: twice MN3P} 3560 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 -450 0 0 {name=CWLP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4000 -480 0 1 {name=l69 lab=LOP}
C {lab_pin.sym} 4000 -420 0 1 {name=l70 lab=VSS}
T {5 fF: estimated wire to the pin} 4040 -470 0 0 0.2 0.2 {}
T {LON path, same sizes as the LOP path} -60 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=CAN model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 1 {name=l71 lab=AP}
C {lab_pin.sym} 0 -120 0 1 {name=l72 lab=BN}
T {same as CAP} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -150 0 0 {name=RFN w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -180 0 1 {name=l73 lab=CN}
C {lab_pin.sym} 500 -120 0 1 {name=l74 lab=BN}
T {same as RFP} 540 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=MN1N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l75 lab=CN}
C {lab_pin.sym} 980 -150 0 0 {name=l76 lab=BN}
C {lab_pin.sym} 1020 -120 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1020 -150 0 1 {name=l78 lab=VSS}
T {same as MN1P} 1060 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=MP1N l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1480 -150 0 0 {name=l80 lab=BN}
C {lab_pin.sym} 1520 -120 0 1 {name=l81 lab=CN}
C {lab_pin.sym} 1520 -150 0 1 {name=l82 lab=VDD}
T {same as MP1P} 1560 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -150 0 0 {name=MN2N l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 1 {name=l83 lab=DN}
C {lab_pin.sym} 1980 -150 0 0 {name=l84 lab=CN}
C {lab_pin.sym} 2020 -120 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2020 -150 0 1 {name=l86 lab=VSS}
T {same as MN2P} 2060 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -150 0 0 {name=MP2N l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -180 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2480 -150 0 0 {name=l88 lab=CN}
C {lab_pin.sym} 2520 -120 0 1 {name=l89 lab=DN}
C {lab_pin.sym} 2520 -150 0 1 {name=l90 lab=VDD}
T {same as MP2P} 2560 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -150 0 0 {name=MN3N l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -180 0 1 {name=l91 lab=LON}
C {lab_pin.sym} 2980 -150 0 0 {name=l92 lab=DN}
C {lab_pin.sym} 3020 -120 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 3020 -150 0 1 {name=l94 lab=VSS}
T {same as MN3P} 3060 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -150 0 0 {name=MP3N l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -180 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 3480 -150 0 0 {name=l96 lab=DN}
C {lab_pin.sym} 3520 -120 0 1 {name=l97 lab=LON}
C {lab_pin.sym} 3520 -150 0 1 {name=l98 lab=VDD}
T {same as MP3P} 3560 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 -150 0 0 {name=CWLN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4000 -180 0 1 {name=l99 lab=LON}
C {lab_pin.sym} 4000 -120 0 1 {name=l100 lab=VSS}
T {same as CWLP} 4040 -170 0 0 0.2 0.2 {}
T {Cross-coupled pair on the predriver outputs} -60 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l101 lab=DN}
C {lab_pin.sym} -20 150 0 0 {name=l102 lab=DP}
C {lab_pin.sym} 20 180 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l104 lab=VSS}
T {1 um, a third of the predriver: keeps DP and
DN complementary, which pulls the duty cycle
of both outputs toward 50%. Stronger, it holds
its state against a 0.2 V input at slow_cold.} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MPLP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 980 150 0 0 {name=l106 lab=DP}
C {lab_pin.sym} 1020 180 0 1 {name=l107 lab=DN}
C {lab_pin.sym} 1020 150 0 1 {name=l108 lab=VDD}
T {2 um: twice MNLP} 1060 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=MNLN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=l109 lab=DP}
C {lab_pin.sym} 1980 150 0 0 {name=l110 lab=DN}
C {lab_pin.sym} 2020 180 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2020 150 0 1 {name=l112 lab=VSS}
T {same as MNLP} 2060 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 150 0 0 {name=MPLN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 120 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2980 150 0 0 {name=l114 lab=DN}
C {lab_pin.sym} 3020 180 0 1 {name=l115 lab=DP}
C {lab_pin.sym} 3020 150 0 1 {name=l116 lab=VDD}
T {same as MPLP} 3060 130 0 0 0.2 0.2 {}
T {Divider clock, a separate branch so the divider's kickback stays off LOP and LON} -60 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MNK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l117 lab=KA}
C {lab_pin.sym} -20 450 0 0 {name=l118 lab=DP}
C {lab_pin.sym} 20 480 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l120 lab=VSS}
T {2 um against a 6 um PMOS: the trip point
is set high on purpose. With no tank signal
DP rests mid-rail, so KA goes high and CKO
rests low. The dividers then have a defined
state and the operating point converges.} 60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=MPK1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 980 450 0 0 {name=l122 lab=DP}
C {lab_pin.sym} 1020 480 0 1 {name=l123 lab=KA}
C {lab_pin.sym} 1020 450 0 1 {name=l124 lab=VDD}
T {6 um: see MNK1} 1060 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=MNK2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 420 0 1 {name=l125 lab=CKO}
C {lab_pin.sym} 1980 450 0 0 {name=l126 lab=KA}
C {lab_pin.sym} 2020 480 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2020 450 0 1 {name=l128 lab=VSS}
T {3 um: drives the 7.5 um clock
input of the first divider} 2060 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 450 0 0 {name=MPK2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 420 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 2980 450 0 0 {name=l130 lab=KA}
C {lab_pin.sym} 3020 480 0 1 {name=l131 lab=CKO}
C {lab_pin.sym} 3020 450 0 1 {name=l132 lab=VDD}
T {6 um: twice MNK2} 3060 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 450 0 0 {name=CWK model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4000 420 0 1 {name=l133 lab=CKO}
C {lab_pin.sym} 4000 480 0 1 {name=l134 lab=VSS}
T {3 fF: estimated wire to the divider} 4040 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNK1D l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l135 lab=KAD}
C {lab_pin.sym} -20 750 0 0 {name=l136 lab=DN}
C {lab_pin.sym} 20 780 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l138 lab=VSS}
T {dummy copy of MNK1, balances DN against DP} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=MPK1D l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 980 750 0 0 {name=l140 lab=DN}
C {lab_pin.sym} 1020 780 0 1 {name=l141 lab=KAD}
C {lab_pin.sym} 1020 750 0 1 {name=l142 lab=VDD}
T {dummy copy of MPK1} 1060 730 0 0 0.2 0.2 {}
