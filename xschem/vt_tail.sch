v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
  vt_tail.sch   reference diode, loop-controlled tail mirror and enable
---------------------------------------------------------------------------} -160 -720 0 0 0.3 0.3 {}
C {iopin.sym} -60 -460 0 1 {name=p1 lab=VDD}
C {ipin.sym} -60 -320 0 0 {name=p2 lab=PBIAS}
C {ipin.sym} 1100 -320 0 0 {name=p3 lab=EN}
C {ipin.sym} 580 -230 0 0 {name=p4 lab=VCTRL}
C {opin.sym} 960 -300 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -60 60 0 1 {name=p6 lab=VSS}
N -60 -460 80 -460 {lab=VDD}
N 80 -460 280 -460 {lab=VDD}
N 280 -460 460 -460 {lab=VDD}
N 460 -460 680 -460 {lab=VDD}
N 680 -460 880 -460 {lab=VDD}
N 880 -460 1200 -460 {lab=VDD}
N -60 60 60 60 {lab=VSS}
N 60 60 280 60 {lab=VSS}
N 280 60 680 60 {lab=VSS}
N 680 60 1200 60 {lab=VSS}
T {Reference} -40 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -380 0 1 {name=MREF l=0.5u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 -460 80 -410 {lab=VDD}
N 80 -410 80 -380 {lab=VDD}
N 80 -350 80 -320 {lab=PBIAS}
N -60 -320 80 -320 {lab=PBIAS}
N 80 -320 180 -320 {lab=PBIAS}
N 180 -320 180 -380 {lab=PBIAS}
N 120 -380 180 -380 {lab=PBIAS}
N 180 -380 240 -380 {lab=PBIAS}
T {Diode for the 100 uA bench reference.
20 fingers of 1 um at L 0.5 um: 5 uA a finger,
the unit of every PMOS mirror on PBIAS.} -40 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -380 0 0 {name=M1 l=0.5u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 -460 280 -410 {lab=VDD}
N 280 -410 280 -380 {lab=VDD}
T {1:1 copy, 100 uA} 300 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 1 {name=MN1 l=0.5u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 -20 280 10 {lab=VSS}
N 280 10 280 60 {lab=VSS}
N 280 -350 280 -120 {lab=NB1}
N 280 -120 280 -80 {lab=NB1}
N 280 -80 280 -50 {lab=NB1}
N 320 -20 320 -80 {lab=NB1}
N 320 -80 280 -80 {lab=NB1}
C {lab_wire.sym} 240 -120 0 0 {name=l1 lab=NB1}
T {A quarter of MN2, so that MN2 limits at 400 uA, far above
the loop's range. The diode's high gate drive then drives the
tail hard into triode at start-up, where headroom sets its current.} 340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -20 0 0 {name=MN2 l=0.5u w=40u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 -20 680 10 {lab=VSS}
N 680 10 680 60 {lab=VSS}
N 320 -20 640 -20 {lab=NB1}
T {Four times MN1: caps the tail diode at 400 uA
whatever VCTRL asks} 820 -50 0 0 0.2 0.2 {}
N 680 -170 680 -110 {lab=TGL}
N 680 -50 680 -110 {lab=TGL}
C {lab_wire.sym} 680 -80 0 0 {name=l2 lab=TGL}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -230 0 0 {name=MNC l=0.3u w=100u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 -200 680 -170 {lab=TGL}
N 580 -230 640 -230 {lab=VCTRL}
N 680 -230 760 -230 {lab=VSS}
C {lab_pin.sym} 760 -230 0 1 {name=l4 lab=VSS}
T {Current limit and loop control} 820 -270 0 0 0.3 0.3 {}
T {Loop control, wide and undegenerated, so that it runs in weak
and moderate inversion over the loop's range. The tail current then
grows nearly as exp(VCTRL / n Vt), and the amplitude's slope against
VCTRL follows the amplitude rather than the tank's parallel resistance.
VCTRL at VSS leaves the tail off.} 820 -240 0 0 0.2 0.2 {}
T {Tail} 620 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -380 0 1 {name=MTD l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 -460 680 -410 {lab=VDD}
N 680 -410 680 -380 {lab=VDD}
N 680 -350 680 -320 {lab=TG}
N 680 -320 680 -290 {lab=TG}
N 680 -290 680 -260 {lab=TG}
N 680 -320 780 -320 {lab=TG}
N 780 -320 780 -380 {lab=TG}
N 720 -380 780 -380 {lab=TG}
N 780 -380 840 -380 {lab=TG}
C {lab_wire.sym} 820 -380 0 0 {name=l5 lab=TG}
T {Tail diode, 2 fingers of 4 um} 620 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -380 0 0 {name=MT l=0.3u w=400u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -460 880 -410 {lab=VDD}
N 880 -410 880 -380 {lab=VDD}
N 880 -350 880 -300 {lab=TAIL}
N 880 -300 960 -300 {lab=TAIL}
T {100 fingers of 4 um, 50 times MTD: 5 mA full current.
Wide for headroom. At slow_cold and full current its Vsd
is only 0.05 V, so the headroom, not the mirror, sets the current.} 820 -510 0 0 0.2 0.2 {}
T {Enable} 1140 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -380 0 0 {name=MEN l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 -460 460 -410 {lab=VDD}
N 460 -410 460 -380 {lab=VDD}
N 460 -350 460 -290 {lab=TG}
N 460 -290 680 -290 {lab=TG}
N 380 -380 420 -380 {lab=EN}
C {lab_pin.sym} 380 -380 0 0 {name=l6 lab=EN}
T {Pulls the mirror gate to VDD} 400 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -20 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 60 -20 60 10 {lab=VSS}
N 60 10 60 60 {lab=VSS}
N 60 -50 60 -120 {lab=NB1}
N 60 -120 280 -120 {lab=NB1}
N -20 -20 20 -20 {lab=ENB}
C {lab_pin.sym} -20 -20 0 0 {name=l7 lab=ENB}
T {Stops the 100 uA limit branch when disabled} -20 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -380 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1200 -460 1200 -410 {lab=VDD}
N 1200 -410 1200 -380 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -260 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 -260 1200 -230 {lab=VSS}
N 1200 -230 1200 60 {lab=VSS}
N 1200 -350 1200 -320 {lab=ENB}
N 1200 -320 1200 -290 {lab=ENB}
N 1200 -320 1260 -320 {lab=ENB}
C {lab_pin.sym} 1260 -320 0 1 {name=l8 lab=ENB}
N 1160 -380 1160 -320 {lab=EN}
N 1160 -320 1160 -260 {lab=EN}
N 1100 -320 1160 -320 {lab=EN}
T {EN input inverter, minimum size} 1140 -500 0 0 0.2 0.2 {}
