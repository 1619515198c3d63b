v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
  vt_bias.sch   NMOS bias and detector gate bias from PBIAS
---------------------------------------------------------------------------} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=PBIAS}
C {opin.sym} -400 -240 0 0 {name=p3 lab=NBIAS}
C {opin.sym} -400 -210 0 0 {name=p4 lab=VB}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
T {NBIAS} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=MP1A l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} -20 -560 0 0 {name=l101 lab=PBIAS}
C {lab_pin.sym} 20 -530 0 1 {name=l102 lab=S1}
C {lab_pin.sym} 20 -560 0 1 {name=l103 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MP1B l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l104 lab=S1}
C {lab_pin.sym} -20 -440 0 0 {name=l105 lab=PBIAS}
C {lab_pin.sym} 20 -410 0 1 {name=l106 lab=S2}
C {lab_pin.sym} 20 -440 0 1 {name=l107 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MP1C l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l108 lab=S2}
C {lab_pin.sym} -20 -320 0 0 {name=l109 lab=PBIAS}
C {lab_pin.sym} 20 -290 0 1 {name=l110 lab=S3}
C {lab_pin.sym} 20 -320 0 1 {name=l111 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1D l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l112 lab=S3}
C {lab_pin.sym} -20 -200 0 0 {name=l113 lab=PBIAS}
C {lab_pin.sym} 20 -170 0 1 {name=l114 lab=NBIAS}
C {lab_pin.sym} 20 -200 0 1 {name=l115 lab=VDD}
T {Four 8 um units in series: 10 uA like 2 units, with about
a quarter of their output conductance. The setpoint current
is mirrored from here, and with a single device its rise
with VDD moved the amplitude 1% over 0.12 V, which the
varactor and pair turned into 53 MHz/V of pushing.} 60 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=NBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=NBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {NBIAS unit diode: a 1 um finger at L 0.5 um
carries 10 uA wherever it is mirrored} 60 -40 0 0 0.2 0.2 {}
T {VB} 400 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=VB}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=VDD}
T {2 PBIAS units: 10 uA} 460 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RVB w=1e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=VB}
C {lab_pin.sym} 420 30 0 1 {name=l14 lab=VSS}
T {About 5 kohm: VB near 50 mV. The detector's PMOS
followers then sit low enough for the loop amplifier's
PMOS input at 1.08 V.} 460 -30 0 0 0.2 0.2 {}
