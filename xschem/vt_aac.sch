v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
  vt_aac.sch   amplitude loop amplifier with its setpoint
---------------------------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=DET}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=REP}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=NBIAS}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=PBIAS}
C {ipin.sym} -400 -380 0 0 {name=p8 lab=EN}
C {opin.sym} -400 -350 0 0 {name=p5 lab=VCTRL}
C {iopin.sym} -400 -320 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -290 0 0 {name=p7 lab=VSS}
T {Setpoint} 0 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 -420 0 0 {name=RSET w=1e-6 l=6.52e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -450 0 1 {name=l1 lab=REP}
C {lab_pin.sym} 0 -390 0 1 {name=l2 lab=REF}
T {About 9.4 kohm of rhigh with 20 uA: REF sits 0.19 V below the zero-amplitude
level at 25 C. The rhigh's -2300 ppm/K lowers the amplitude at the hot corners,
where the tail is near its headroom, and raises it at the cold ones} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MSET l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l3 lab=REF}
C {lab_pin.sym} -20 -250 0 0 {name=l4 lab=NBIAS}
C {lab_pin.sym} 20 -220 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l6 lab=VSS}
T {2 NBIAS units: 20 uA, mirrored from the reference, so a step of
IREF moves the setpoint in proportion} 40 -300 0 0 0.2 0.2 {}
T {Amplifier} 700 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -460 0 0 {name=MT l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -490 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 880 -460 0 0 {name=l8 lab=PBIAS}
C {lab_pin.sym} 920 -430 0 1 {name=l9 lab=S}
C {lab_pin.sym} 920 -460 0 1 {name=l10 lab=VDD}
T {2 PBIAS units: 10 uA. Its slew into the compensation sets
how fast the tail can follow during start-up.} 960 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -360 0 0 {name=RD1 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -390 0 1 {name=l11 lab=S}
C {lab_pin.sym} 720 -330 0 1 {name=l12 lab=S1}
C {sg13g2_pr/rppd.sym} 1120 -360 0 0 {name=RD2 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -390 0 1 {name=l13 lab=S}
C {lab_pin.sym} 1120 -330 0 1 {name=l14 lab=S2}
T {5 kohm degeneration: halves the pair's gm to 80 uS so that
0.8 pF gives a 5 to 10 MHz crossover, with 50 mV of drop only,
which the 1.08 V supply leaves room for} 1160 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -270 0 0 {name=M1 l=0.5u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -300 0 1 {name=l15 lab=S1}
C {lab_pin.sym} 680 -270 0 0 {name=l16 lab=DET}
C {lab_pin.sym} 720 -240 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 720 -270 0 1 {name=l18 lab=S1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -270 0 0 {name=M2 l=0.5u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -300 0 1 {name=l19 lab=S2}
C {lab_pin.sym} 1080 -270 0 0 {name=l20 lab=REF}
C {lab_pin.sym} 1120 -240 0 1 {name=l21 lab=VCTRL}
C {lab_pin.sym} 1120 -270 0 1 {name=l22 lab=S2}
T {PMOS input for the 0.3 V input level, in weak
inversion for the lowest Vsg. Wells on their sources.} 1160 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l23 lab=D1}
C {lab_pin.sym} 680 -120 0 0 {name=l24 lab=D1}
C {lab_pin.sym} 720 -90 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 720 -120 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -120 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -150 0 1 {name=l27 lab=VCTRL}
C {lab_pin.sym} 1080 -120 0 0 {name=l28 lab=D1}
C {lab_pin.sym} 1120 -90 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1120 -120 0 1 {name=l30 lab=VSS}
T {Mirror load, L 2 um for output resistance:
DC gain near 40 dB} 1160 -140 0 0 0.2 0.2 {}
T {Compensation} 1500 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1500 -300 0 0 {name=RZ w=0.83e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -330 0 1 {name=l31 lab=VCTRL}
C {lab_pin.sym} 1500 -270 0 1 {name=l32 lab=CZ}
C {sg13g2_pr/cap_cmim.sym} 1500 -150 0 0 {name=CZC model=cap_cmim w=36.3e-6 l=36.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -180 0 1 {name=l33 lab=CZ}
C {lab_pin.sym} 1500 -120 0 1 {name=l34 lab=VSS}
T {2.0 pF to VSS with a 6 kohm zero near 13 MHz. The crossover
stays below the tank-envelope and tail-gate poles at slow_cold,
where the loop's gain is highest. To VSS, so that a supply ramp
leaves VCTRL at zero and the tail off.} 1540 -250 0 0 0.2 0.2 {}
T {Enable} 2100 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -420 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -450 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 2080 -420 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 2120 -390 0 1 {name=l42 lab=ENB}
C {lab_pin.sym} 2120 -420 0 1 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -270 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -300 0 1 {name=l44 lab=ENB}
C {lab_pin.sym} 2080 -270 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 2120 -240 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2120 -270 0 1 {name=l47 lab=VSS}
T {EN input inverter, minimum size} 2160 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -270 0 0 {name=MCL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -300 0 1 {name=l48 lab=VCTRL}
C {lab_pin.sym} 2380 -270 0 0 {name=l49 lab=ENB}
C {lab_pin.sym} 2420 -240 0 1 {name=l50 lab=VPRE}
C {lab_pin.sym} 2420 -270 0 1 {name=l51 lab=VSS}
T {Holds VCTRL at VPRE while EN is low. The loop then starts
from a small tail current when EN rises, as it does from a supply
ramp, rather than from a wound-up full current.} 2460 -350 0 0 0.2 0.2 {}
T {Start level} 2800 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -420 0 0 {name=MPB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -450 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 2780 -420 0 0 {name=l53 lab=PBIAS}
C {lab_pin.sym} 2820 -390 0 1 {name=l54 lab=VFL}
C {lab_pin.sym} 2820 -420 0 1 {name=l55 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -300 0 0 {name=MFLR l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=l60 lab=VFL}
C {lab_pin.sym} 2780 -300 0 0 {name=l61 lab=VFL}
C {lab_pin.sym} 2820 -270 0 1 {name=l62 lab=VPRE}
C {lab_pin.sym} 2820 -300 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -180 0 0 {name=MPRE l=0.3u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -210 0 1 {name=l56 lab=VPRE}
C {lab_pin.sym} 2780 -180 0 0 {name=l57 lab=VPRE}
C {lab_pin.sym} 2820 -150 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 2820 -180 0 1 {name=l59 lab=VSS}
T {A quarter of the tail's MNC at about 1.2 uA from a long PBIAS
unit: VPRE is where MNC passes about 5 uA, a tail near 0.25 mA,
just below the loop's range.} 2860 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -300 0 0 {name=MFL l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 3180 -300 0 0 {name=l65 lab=VFL}
C {lab_pin.sym} 3220 -270 0 1 {name=l66 lab=VCTRL}
C {lab_pin.sym} 3220 -300 0 1 {name=l67 lab=VSS}
T {Floor: a copy of MFLR holds VCTRL at VPRE or above, so that
after a supply ramp the loop starts from VPRE rather than slewing
0.35 V up from VSS on the compensation capacitor. In regulation
VCTRL lies 80 mV or more above VPRE and MFL passes under 0.2 uA.} 3260 -240 0 0 0.2 0.2 {}
