v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
  vt_pair.sch   complementary cross-coupled negative-conductance pair
---------------------------------------------------------------------------} -120 -400 0 0 0.3 0.3 {}
C {iopin.sym} -40 -150 0 1 {name=p1 lab=OUTP}
C {iopin.sym} 440 -150 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -40 -260 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -40 60 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 1 {name=MP1 l=0.13u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP2 l=0.13u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
N -40 -260 80 -260 {lab=TAIL}
N 80 -260 320 -260 {lab=TAIL}
N 80 -260 80 -230 {lab=TAIL}
N 80 -230 80 -200 {lab=TAIL}
N 320 -260 320 -230 {lab=TAIL}
N 320 -230 320 -200 {lab=TAIL}
T {PMOS pair} 480 -300 0 0 0.3 0.3 {}
T {L 0.13 um: the PMOS has no halo benefit at longer L, and the short
channel gives the most current per Vsg in the 1.08 V stack.
60 fingers of 5 um keep Vsg near 0.6 V at 2.5 mA a side.
The well sits on TAIL, so the pair has no body effect.} 480 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 1 {name=MN1 l=0.3u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 l=0.3u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 0 80 30 {lab=VSS}
N 80 30 80 60 {lab=VSS}
N 320 0 320 30 {lab=VSS}
N 320 30 320 60 {lab=VSS}
N -40 60 80 60 {lab=VSS}
N 80 60 320 60 {lab=VSS}
T {NMOS pair} 480 -50 0 0 0.3 0.3 {}
T {L 0.3 um: the halo lowers Vt by about 0.1 V against L 0.13 um,
which the slow_cold stack at 1.08 V needs.
48 fingers of 5 um put 2.5 mA a side in moderate inversion.
Cut from 360 um, whose fixed capacitance left the bank too
little range for the spread of the five corners. The gm ratio
is still 2.99 at slow_hot, code 0 (gm bench).} 480 -20 0 0 0.2 0.2 {}
N 80 -170 80 -150 {lab=OUTP}
N 80 -150 80 -80 {lab=OUTP}
N 80 -80 80 -30 {lab=OUTP}
N -40 -150 80 -150 {lab=OUTP}
N 320 -170 320 -150 {lab=OUTN}
N 320 -150 320 -120 {lab=OUTN}
N 320 -120 320 -30 {lab=OUTN}
N 320 -150 440 -150 {lab=OUTN}
N 120 -200 120 -120 {lab=OUTN}
N 120 -120 120 0 {lab=OUTN}
N 280 -200 280 -80 {lab=OUTP}
N 280 -80 280 0 {lab=OUTP}
N 120 -120 320 -120 {lab=OUTN}
N 80 -80 280 -80 {lab=OUTP}
