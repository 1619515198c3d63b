v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
  vt_div2.sch   TSPC divide-by-2 with output inverter
---------------------------------------------------------------------------} -400 -900 0 0 0.3 0.3 {}
C {ipin.sym} -400 -740 0 0 {name=p1 lab=CKI}
C {opin.sym} -400 -720 0 0 {name=p2 lab=CKO}
C {iopin.sym} -400 -700 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -680 0 0 {name=p4 lab=VSS}
T {Stage 1, transparent while CKI is low} -60 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=Q}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=N1}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {2 um: series pair with MP2 must
charge ST1 inside the low phase} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=N1}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=CKI}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=ST1}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VDD}
T {2 um: same as MP1} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=ST1}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {1 um: single device, so half
the width of the PMOS stack} 60 -20 0 0 0.2 0.2 {}
T {Stage 2, precharged while CKI is low} 340 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l14 lab=CKI}
C {lab_pin.sym} 420 -370 0 1 {name=l15 lab=ST2}
C {lab_pin.sym} 420 -400 0 1 {name=l16 lab=VDD}
T {1.5 um: precharge fits a 35% low
phase at 2.75 GHz, slow_cold} 460 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l17 lab=ST2}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=ST1}
C {lab_pin.sym} 420 -170 0 1 {name=l19 lab=N2}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=VSS}
T {2 um: series pair discharges ST2
early in the high phase} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=N2}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=CKI}
C {lab_pin.sym} 420 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l24 lab=VSS}
T {2 um: same as MN5} 460 -20 0 0 0.2 0.2 {}
T {Stage 3, output Q is the inverted data fed back to stage 1} 740 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MPB l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 780 -600 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 820 -570 0 1 {name=l27 lab=Q}
C {lab_pin.sym} 820 -600 0 1 {name=l28 lab=VDD}
T {0.15/10 um bleeder, 0.3 to 1.1 uA over the corners.
It gives the dynamic node Q one DC state (high),
so CKO rests low with CKI low and the next stage
and the operating point are defined. Q moves less
than 0.15 V over a low phase of the third stage.} 860 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MP7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l30 lab=ST2}
C {lab_pin.sym} 820 -370 0 1 {name=l31 lab=Q}
C {lab_pin.sym} 820 -400 0 1 {name=l32 lab=VDD}
T {4 um: Q must rise fully inside a 35%
high phase at slow_cold, or the next
stage sees a runt clock} 860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MN8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l33 lab=Q}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=CKI}
C {lab_pin.sym} 820 -170 0 1 {name=l35 lab=N3}
C {lab_pin.sym} 820 -200 0 1 {name=l36 lab=VSS}
T {2 um: series pair matched to MP7} 860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l37 lab=N3}
C {lab_pin.sym} 780 0 0 0 {name=l38 lab=ST2}
C {lab_pin.sym} 820 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l40 lab=VSS}
T {2 um: same as MN8} 860 -20 0 0 0.2 0.2 {}
T {Output inverter} 1340 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l42 lab=Q}
C {lab_pin.sym} 1420 -370 0 1 {name=l43 lab=CKO}
C {lab_pin.sym} 1420 -400 0 1 {name=l44 lab=VDD}
T {1/2 um: drives the 7.5 um clock
input of the next stage with
sharp edges, isolates dynamic Q} 1460 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l45 lab=CKO}
C {lab_pin.sym} 1380 -200 0 0 {name=l46 lab=Q}
C {lab_pin.sym} 1420 -170 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 -200 0 1 {name=l48 lab=VSS}
T {1 um: half the PMOS} 1460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l49 lab=CKO}
C {lab_pin.sym} 1400 30 0 1 {name=l50 lab=VSS}
T {2 fF: estimated wire to the next stage} 1440 -20 0 0 0.2 0.2 {}
