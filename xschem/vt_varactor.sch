v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
  vt_varactor.sch   accumulation-mode MOS varactor pair on the tank
---------------------------------------------------------------------------} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=VTUNE}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
T {The symbol's pins map to the model's G1 W G2 bn in the order G2 bn G1 NW,
so the pin drawn as bn is the well (VTUNE) and the pin drawn as NW the substrate.} 0 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_svaricap.sym} 0 -150 0 0 {name=CV1 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} -40 -150 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 -180 0 1 {name=l2 lab=VTUNE}
C {lab_pin.sym} 40 -150 0 1 {name=l3 lab=OUTN}
C {lab_pin.sym} 0 -120 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_svaricap.sym} 400 -150 0 0 {name=CV2 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} 360 -150 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 400 -180 0 1 {name=l6 lab=VTUNE}
C {lab_pin.sym} 440 -150 0 1 {name=l7 lab=OUTN}
C {lab_pin.sym} 400 -120 0 1 {name=l8 lab=VSS}
T {Widest and longest cell the model allows, 10 fingers: 80 fF of swing each
between VTUNE 0.1 V and 1.1 V. Two of them give the 3 LSB or more that
bridge the bank's steps at every code.} 0 -60 0 0 0.2 0.2 {}
