v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
  vt_pair.sch   complementary cross-coupled negative-conductance pair
---------------------------------------------------------------------------} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
T {PMOS pair} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=OUTN}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=OUTP}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP2 l=0.13u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=OUTP}
C {lab_pin.sym} 420 -170 0 1 {name=l7 lab=OUTN}
C {lab_pin.sym} 420 -200 0 1 {name=l8 lab=TAIL}
T {L 0.13 um: the PMOS has no halo benefit at longer L, and the short
channel gives the most current per Vsg in the 1.08 V stack.
60 fingers of 5 um keep Vsg near 0.6 V at 2.5 mA a side.
The well sits on TAIL, so the pair has no body effect.} 80 -260 0 0 0.2 0.2 {}
T {NMOS pair} 0 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.3u w=360u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 l=0.3u w=360u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=OUTP}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=VSS}
T {L 0.3 um: the halo lowers Vt by about 0.1 V against L 0.13 um,
which the slow_cold stack at 1.08 V needs.
60 fingers of 6 um put 2.5 mA a side in moderate inversion
(Vgs near 0.45 V, gm/Id near 11) and set most of the
fixed tank capacitance, in place of MIM padding.} 80 40 0 0 0.2 0.2 {}
