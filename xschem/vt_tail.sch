v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
  vt_tail.sch   reference diode, loop-controlled tail mirror and enable
---------------------------------------------------------------------------} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=PBIAS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VCTRL}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
T {Reference} 0 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MREF l=0.5u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=PBIAS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {Diode for the 100 uA bench reference.
20 fingers of 1 um at L 0.5 um: 5 uA a finger,
the unit of every PMOS mirror on PBIAS.} 60 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M1 l=0.5u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=PBIAS}
C {lab_pin.sym} 420 -270 0 1 {name=l7 lab=NB1}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=VDD}
T {1:1 copy, 100 uA} 460 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN1 l=0.5u w=40u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=NB1}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=NB1}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=VSS}
T {Wide, in weak inversion, so that MN2
limits at 100 uA with under 0.1 V across it} 460 -150 0 0 0.2 0.2 {}
T {Current limit and loop control} 800 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MN2 l=0.5u w=40u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l13 lab=TGL}
C {lab_pin.sym} 780 -100 0 0 {name=l14 lab=NB1}
C {lab_pin.sym} 820 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l16 lab=VSS}
T {Copy of MN1: holds the tail diode at 100 uA,
the full tail current, whatever VCTRL asks} 860 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 -200 0 0 {name=RC w=2e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -230 0 1 {name=l17 lab=TGR}
C {lab_pin.sym} 820 -170 0 1 {name=l18 lab=TGL}
T {About 1 kohm: linearises VCTRL to tail current
and sets the loop's plant gain near 12 mS/V} 860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MNC l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l19 lab=TG}
C {lab_pin.sym} 780 -300 0 0 {name=l20 lab=VCTRL}
C {lab_pin.sym} 820 -270 0 1 {name=l21 lab=TGR}
C {lab_pin.sym} 820 -300 0 1 {name=l22 lab=VSS}
T {Loop control. VCTRL at VSS leaves the tail off, so the
oscillator starts under the loop's control from below.
L 0.3 um for its halo-lowered threshold.} 860 -340 0 0 0.2 0.2 {}
T {Tail} 1300 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MTD l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1280 -300 0 0 {name=l24 lab=TG}
C {lab_pin.sym} 1320 -270 0 1 {name=l25 lab=TG}
C {lab_pin.sym} 1320 -300 0 1 {name=l26 lab=VDD}
T {Tail diode, 2 fingers of 4 um} 1360 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MT l=0.3u w=400u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1680 -300 0 0 {name=l28 lab=TG}
C {lab_pin.sym} 1720 -270 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 1720 -300 0 1 {name=l30 lab=VDD}
T {100 fingers of 4 um, 50 times MTD: 5 mA full current.
Wide so that Vsd stays near 0.15 V at slow_cold.} 1760 -380 0 0 0.2 0.2 {}
T {Enable} 1300 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MEN l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 1320 30 0 1 {name=l33 lab=TG}
C {lab_pin.sym} 1320 0 0 1 {name=l34 lab=VDD}
T {Pulls the mirror gate to VDD} 1360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l35 lab=NB1}
C {lab_pin.sym} 1680 0 0 0 {name=l36 lab=ENB}
C {lab_pin.sym} 1720 30 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l38 lab=VSS}
T {Stops the 100 uA limit branch when disabled} 1760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l40 lab=EN}
C {lab_pin.sym} 1320 230 0 1 {name=l41 lab=ENB}
C {lab_pin.sym} 1320 200 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 330 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 300 0 1 {name=l43 lab=ENB}
C {lab_pin.sym} 1280 330 0 0 {name=l44 lab=EN}
C {lab_pin.sym} 1320 360 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1320 330 0 1 {name=l46 lab=VSS}
T {EN input inverter, minimum size} 1360 250 0 0 0.2 0.2 {}
