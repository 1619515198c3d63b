v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
  vt_ctest.sch   gated divided-clock driver for the tester
---------------------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -540 0 0 {name=p1 lab=DIV8}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=CTEST_EN}
C {opin.sym} -400 -500 0 0 {name=p3 lab=CTEST}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -460 0 0 {name=p5 lab=VSS}
T {Enable gate} -60 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=DIV8}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ND}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {2 um: NAND pull-up, one device on} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=CTEST_EN}
C {lab_pin.sym} 420 -270 0 1 {name=l7 lab=ND}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=VDD}
T {2 um: holds ND high while disabled} 460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=ND}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=DIV8}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=S1}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=VSS}
T {2 um: series pair, DIV8 on top so the
enable device cuts the path when low} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=S1}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=CTEST_EN}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=VSS}
T {2 um: same as MN1} 60 80 0 0 0.2 0.2 {}
T {Tapered driver, three stages of about 4x, so CTEST is low while disabled} 740 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l18 lab=ND}
C {lab_pin.sym} 820 -270 0 1 {name=l19 lab=D1}
C {lab_pin.sym} 820 -300 0 1 {name=l20 lab=VDD}
T {1/2 um: small load on DIV8 path} 860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l21 lab=D1}
C {lab_pin.sym} 780 -100 0 0 {name=l22 lab=ND}
C {lab_pin.sym} 820 -70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l24 lab=VSS}
T {1 um: half the PMOS} 860 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 1220 -270 0 1 {name=l27 lab=D2}
C {lab_pin.sym} 1220 -300 0 1 {name=l28 lab=VDD}
T {4/8 um: 4x taper} 1260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MN4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l29 lab=D2}
C {lab_pin.sym} 1180 -100 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 1220 -70 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=l32 lab=VSS}
T {4 um: half the PMOS} 1260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MP5 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 1620 -270 0 1 {name=l35 lab=CTEST}
C {lab_pin.sym} 1620 -300 0 1 {name=l36 lab=VDD}
T {16/32 um: 10-90% edges near 0.45 ns
into 2 pF at typical, 0.7 ns at slow_hot} 1660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MN5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l37 lab=CTEST}
C {lab_pin.sym} 1580 -100 0 0 {name=l38 lab=D2}
C {lab_pin.sym} 1620 -70 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1620 -100 0 1 {name=l40 lab=VSS}
T {16 um: half the PMOS} 1660 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 100 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 70 0 1 {name=l41 lab=CTEST}
C {lab_pin.sym} 1600 130 0 1 {name=l42 lab=VSS}
T {10 fF: estimated wire to the pad} 1640 80 0 0 0.2 0.2 {}
