v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
  vt_detector.sch   AC-coupled valley detector, replica and test gates
---------------------------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=VB}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=PBIAS}
C {opin.sym} -400 -380 0 0 {name=p5 lab=DET}
C {opin.sym} -400 -350 0 0 {name=p6 lab=REP}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=ATEST_EN}
C {opin.sym} -400 -290 0 0 {name=p8 lab=ATESTP}
C {opin.sym} -400 -260 0 0 {name=p9 lab=ATESTN}
C {iopin.sym} -400 -230 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
T {Coupling} 0 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -420 0 0 {name=CC1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -450 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 -390 0 1 {name=l2 lab=GP}
C {sg13g2_pr/cap_cmim.sym} 200 -420 0 0 {name=CC2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -450 0 1 {name=l3 lab=OUTN}
C {lab_pin.sym} 200 -390 0 1 {name=l4 lab=GN}
T {97 fF, about five times the follower's gate,
so that about 5/6 of the tank swing reaches it} 240 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -280 0 0 {name=RB1 w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -310 0 1 {name=l5 lab=GP}
C {lab_pin.sym} 0 -250 0 1 {name=l6 lab=VB}
C {sg13g2_pr/rhigh.sym} 200 -280 0 0 {name=RB2 w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -310 0 1 {name=l7 lab=GN}
C {lab_pin.sym} 200 -250 0 1 {name=l8 lab=VB}
T {About 20 kohm: the gate bias settles in 2 ns. A slower bias
network shifts the gates' DC with amplitude (the follower's
gate capacitance is nonlinear), which put a 12 ns pole in the loop.
Loads the tank with 40 kohm differentially.} 240 -310 0 0 0.2 0.2 {}
T {Valley detector} 700 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MF1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l9 lab=DET}
C {lab_pin.sym} 680 -300 0 0 {name=l10 lab=GP}
C {lab_pin.sym} 720 -270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 720 -300 0 1 {name=l12 lab=DET}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MF2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l13 lab=DET}
C {lab_pin.sym} 880 -300 0 0 {name=l14 lab=GN}
C {lab_pin.sym} 920 -270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 -300 0 1 {name=l16 lab=DET}
T {PMOS followers, wells on DET: the source holds the lowest gate
plus Vsg. 10 um keeps the extra Vsg of the discharge pulses small.} 960 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -460 0 0 {name=MS l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -490 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 680 -460 0 0 {name=l18 lab=PBIAS}
C {lab_pin.sym} 720 -430 0 1 {name=l19 lab=DET}
C {lab_pin.sym} 720 -460 0 1 {name=l20 lab=VDD}
T {4 PBIAS units: 20 uA, so 10 uA a follower at rest} 760 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -150 0 0 {name=CH model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -180 0 1 {name=l21 lab=DET}
C {lab_pin.sym} 1100 -120 0 1 {name=l22 lab=VSS}
T {0.49 pF hold: 17 mV ripple at 2.4 GHz, 40 V/us release} 1140 -170 0 0 0.2 0.2 {}
T {Replica} 1500 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MR l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l23 lab=REP}
C {lab_pin.sym} 1480 -300 0 0 {name=l24 lab=VB}
C {lab_pin.sym} 1520 -270 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1520 -300 0 1 {name=l26 lab=REP}
T {Same follower, gate on VB: the zero-amplitude level} 1560 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -460 0 0 {name=MRS l=0.5u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -490 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1480 -460 0 0 {name=l28 lab=PBIAS}
C {lab_pin.sym} 1520 -430 0 1 {name=l29 lab=REP}
C {lab_pin.sym} 1520 -460 0 1 {name=l30 lab=VDD}
T {6 PBIAS units: 30 uA. The loop's setpoint branch draws 20 uA
of it out of REP, which leaves the replica at 10 uA like a follower.} 1560 -500 0 0 0.2 0.2 {}
T {Test outputs} 700 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 50 0 1 {name=l31 lab=ATESTP}
C {lab_pin.sym} 680 80 0 0 {name=l32 lab=ATEST_B}
C {lab_pin.sym} 720 110 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 720 80 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 80 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 50 0 1 {name=l35 lab=ATESTN}
C {lab_pin.sym} 880 80 0 0 {name=l36 lab=ATEST_B}
C {lab_pin.sym} 920 110 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 920 80 0 1 {name=l38 lab=VSS}
T {Hold both test outputs at VSS while the copy is off. Minimum size,
since they only hold the pins. A pass gate in series was tried first:
at 0.5 V on 1.08 V it reached about 10 kohm at slow_cold, and the
tester's node had not settled 140 ns into the run.} 960 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 80 0 0 {name=MIP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 50 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1480 80 0 0 {name=l52 lab=ATEST_EN}
C {lab_pin.sym} 1520 110 0 1 {name=l53 lab=ATEST_B}
C {lab_pin.sym} 1520 80 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=MIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l55 lab=ATEST_B}
C {lab_pin.sym} 1480 220 0 0 {name=l56 lab=ATEST_EN}
C {lab_pin.sym} 1520 250 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1520 220 0 1 {name=l58 lab=VSS}
T {ATEST_EN input inverter, sized for the 20 um gate of MSE} 1560 150 0 0 0.2 0.2 {}
T {Test copy} 1900 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=MFT1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l60 lab=ATESTP}
C {lab_pin.sym} 1880 -300 0 0 {name=l61 lab=GP}
C {lab_pin.sym} 1920 -270 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1920 -300 0 1 {name=l63 lab=ATESTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MFT2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l64 lab=ATESTP}
C {lab_pin.sym} 2080 -300 0 0 {name=l65 lab=GN}
C {lab_pin.sym} 2120 -270 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 2120 -300 0 1 {name=l67 lab=ATESTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -460 0 0 {name=MST l=0.5u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -490 0 1 {name=l68 lab=VDT}
C {lab_pin.sym} 1880 -460 0 0 {name=l69 lab=PBIAS}
C {lab_pin.sym} 1920 -430 0 1 {name=l70 lab=ATESTP}
C {lab_pin.sym} 1920 -460 0 1 {name=l71 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2300 -150 0 0 {name=CHT model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -180 0 1 {name=l72 lab=ATESTP}
C {lab_pin.sym} 2300 -120 0 1 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=MRT l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 1 {name=l74 lab=ATESTN}
C {lab_pin.sym} 2480 -300 0 0 {name=l75 lab=VB}
C {lab_pin.sym} 2520 -270 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 2520 -300 0 1 {name=l77 lab=ATESTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -460 0 0 {name=MRST l=0.5u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -490 0 1 {name=l78 lab=VDT}
C {lab_pin.sym} 2480 -460 0 0 {name=l79 lab=PBIAS}
C {lab_pin.sym} 2520 -430 0 1 {name=l80 lab=ATESTN}
C {lab_pin.sym} 2520 -460 0 1 {name=l81 lab=VDD}
T {Copies of the followers, the hold and the replica drive the tester
directly, so its 10 pF never loads DET or REP. Followers and replica are
the same size as MF1 and MR, and CHT as CH. 20 and 10 units (100 and
50 uA) let the followers settle the tester's 10 pF within the 80 ns of a
detector run, and put the replica copy at the followers' current density.} 1900 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -460 0 0 {name=MSE l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -490 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 2680 -460 0 0 {name=l83 lab=ATEST_B}
C {lab_pin.sym} 2720 -430 0 1 {name=l84 lab=VDT}
C {lab_pin.sym} 2720 -460 0 1 {name=l85 lab=VDD}
T {Test copy supply, off while ATEST_EN is low.
Wide, so that it drops only millivolts at 150 uA.} 2760 -500 0 0 0.2 0.2 {}
