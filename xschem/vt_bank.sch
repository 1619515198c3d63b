v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
  vt_bank.sch   5-bit binary switched MIM bank, 31 unit cells
---------------------------------------------------------------------------
  Written by vt_bank_sch.sh, which repeats one bit column five times.} -400 -660 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=CODE0}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=CODE1}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=CODE2}
C {ipin.sym} -400 -350 0 0 {name=p6 lab=CODE3}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=CODE4}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p9 lab=VSS}
T {Each unit is two MIMs in series with an NMOS switch, which is on when its code bit is low,
so code 0 is the lowest frequency. Bias resistors to the buffered bit hold the switch nodes at VSS
when on and at VDD when off, where the junctions are reverse biased and the off capacitance is least.
Bit k has 2^k units as an instance array, each with its own mismatch draw.} 0 -560 0 0 0.2 0.2 {}
T {8.3 um MIMs: about 104 fF each, 52 fF in series. With about 5 fF off, one LSB is near 47 fF,
and 31 of them span about 2.0 to 2.9 GHz at typ on the extracted layout, which leaves room for the spread of the corners.} 0 -460 0 0 0.2 0.2 {}
T {Switch 6 fingers of 2.5 um at L 0.13 um: 17 ohm on, unit Q near 50 at 2.4 GHz,
5 fF of junction off.} 0 -410 0 0 0.2 0.2 {}
T {44 kohm rhigh bias: shunts the off junction only lightly at 2.4 GHz.} 0 -360 0 0 0.2 0.2 {}
T {Bit 0, 1 unit(s)} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CA0 model=cap_cmim w=8.3e-6 l=8.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l0_1 lab=OUTP}
C {lab_pin.sym} 0 -170 0 1 {name=l0_2 lab=A0}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=CB0 model=cap_cmim w=8.3e-6 l=8.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 1 {name=l0_3 lab=OUTN}
C {lab_pin.sym} 200 -170 0 1 {name=l0_4 lab=B0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MS0 l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l0_5 lab=A0}
C {lab_pin.sym} -20 -50 0 0 {name=l0_6 lab=GB0}
C {lab_pin.sym} 20 -20 0 1 {name=l0_7 lab=B0}
C {lab_pin.sym} 20 -50 0 1 {name=l0_8 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=RA0 w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l0_9 lab=A0}
C {lab_pin.sym} 0 130 0 1 {name=l0_10 lab=G0}
C {sg13g2_pr/rhigh.sym} 200 100 0 0 {name=RB0 w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 1 {name=l0_11 lab=B0}
C {lab_pin.sym} 200 130 0 1 {name=l0_12 lab=G0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MIP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l0_13 lab=VDD}
C {lab_pin.sym} -20 280 0 0 {name=l0_14 lab=CODE0}
C {lab_pin.sym} 20 310 0 1 {name=l0_15 lab=GB0}
C {lab_pin.sym} 20 280 0 1 {name=l0_16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MIN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l0_17 lab=GB0}
C {lab_pin.sym} -20 400 0 0 {name=l0_18 lab=CODE0}
C {lab_pin.sym} 20 430 0 1 {name=l0_19 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l0_20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 280 0 0 {name=MJP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l0_21 lab=VDD}
C {lab_pin.sym} 180 280 0 0 {name=l0_22 lab=GB0}
C {lab_pin.sym} 220 310 0 1 {name=l0_23 lab=G0}
C {lab_pin.sym} 220 280 0 1 {name=l0_24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MJN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l0_25 lab=G0}
C {lab_pin.sym} 180 400 0 0 {name=l0_26 lab=GB0}
C {lab_pin.sym} 220 430 0 1 {name=l0_27 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l0_28 lab=VSS}
T {Bit 1, 2 unit(s)} 600 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CA1[1:0] model=cap_cmim w=8.3e-6 l=8.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l1_1 lab=OUTP}
C {lab_pin.sym} 600 -170 0 1 {name=l1_2 lab=A1[1:0]}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CB1[1:0] model=cap_cmim w=8.3e-6 l=8.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 1 {name=l1_3 lab=OUTN}
C {lab_pin.sym} 800 -170 0 1 {name=l1_4 lab=B1[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -50 0 0 {name=MS1[1:0] l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l1_5 lab=A1[1:0]}
C {lab_pin.sym} 580 -50 0 0 {name=l1_6 lab=GB1}
C {lab_pin.sym} 620 -20 0 1 {name=l1_7 lab=B1[1:0]}
C {lab_pin.sym} 620 -50 0 1 {name=l1_8 lab=VSS}
C {sg13g2_pr/rhigh.sym} 600 100 0 0 {name=RA1[1:0] w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 1 {name=l1_9 lab=A1[1:0]}
C {lab_pin.sym} 600 130 0 1 {name=l1_10 lab=G1}
C {sg13g2_pr/rhigh.sym} 800 100 0 0 {name=RB1[1:0] w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 1 {name=l1_11 lab=B1[1:0]}
C {lab_pin.sym} 800 130 0 1 {name=l1_12 lab=G1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 280 0 0 {name=MIP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l1_13 lab=VDD}
C {lab_pin.sym} 580 280 0 0 {name=l1_14 lab=CODE1}
C {lab_pin.sym} 620 310 0 1 {name=l1_15 lab=GB1}
C {lab_pin.sym} 620 280 0 1 {name=l1_16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l1_17 lab=GB1}
C {lab_pin.sym} 580 400 0 0 {name=l1_18 lab=CODE1}
C {lab_pin.sym} 620 430 0 1 {name=l1_19 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l1_20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 280 0 0 {name=MJP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l1_21 lab=VDD}
C {lab_pin.sym} 780 280 0 0 {name=l1_22 lab=GB1}
C {lab_pin.sym} 820 310 0 1 {name=l1_23 lab=G1}
C {lab_pin.sym} 820 280 0 1 {name=l1_24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MJN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l1_25 lab=G1}
C {lab_pin.sym} 780 400 0 0 {name=l1_26 lab=GB1}
C {lab_pin.sym} 820 430 0 1 {name=l1_27 lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l1_28 lab=VSS}
T {Bit 2, 4 unit(s)} 1200 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=CA2[3:0] model=cap_cmim w=8.3e-6 l=8.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l2_1 lab=OUTP}
C {lab_pin.sym} 1200 -170 0 1 {name=l2_2 lab=A2[3:0]}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=CB2[3:0] model=cap_cmim w=8.3e-6 l=8.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 1 {name=l2_3 lab=OUTN}
C {lab_pin.sym} 1400 -170 0 1 {name=l2_4 lab=B2[3:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=MS2[3:0] l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 1 {name=l2_5 lab=A2[3:0]}
C {lab_pin.sym} 1180 -50 0 0 {name=l2_6 lab=GB2}
C {lab_pin.sym} 1220 -20 0 1 {name=l2_7 lab=B2[3:0]}
C {lab_pin.sym} 1220 -50 0 1 {name=l2_8 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1200 100 0 0 {name=RA2[3:0] w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 70 0 1 {name=l2_9 lab=A2[3:0]}
C {lab_pin.sym} 1200 130 0 1 {name=l2_10 lab=G2}
C {sg13g2_pr/rhigh.sym} 1400 100 0 0 {name=RB2[3:0] w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 70 0 1 {name=l2_11 lab=B2[3:0]}
C {lab_pin.sym} 1400 130 0 1 {name=l2_12 lab=G2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 280 0 0 {name=MIP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l2_13 lab=VDD}
C {lab_pin.sym} 1180 280 0 0 {name=l2_14 lab=CODE2}
C {lab_pin.sym} 1220 310 0 1 {name=l2_15 lab=GB2}
C {lab_pin.sym} 1220 280 0 1 {name=l2_16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l2_17 lab=GB2}
C {lab_pin.sym} 1180 400 0 0 {name=l2_18 lab=CODE2}
C {lab_pin.sym} 1220 430 0 1 {name=l2_19 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l2_20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 280 0 0 {name=MJP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 250 0 1 {name=l2_21 lab=VDD}
C {lab_pin.sym} 1380 280 0 0 {name=l2_22 lab=GB2}
C {lab_pin.sym} 1420 310 0 1 {name=l2_23 lab=G2}
C {lab_pin.sym} 1420 280 0 1 {name=l2_24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MJN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l2_25 lab=G2}
C {lab_pin.sym} 1380 400 0 0 {name=l2_26 lab=GB2}
C {lab_pin.sym} 1420 430 0 1 {name=l2_27 lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l2_28 lab=VSS}
T {Bit 3, 8 unit(s)} 1800 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -200 0 0 {name=CA3[7:0] model=cap_cmim w=8.3e-6 l=8.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 1 {name=l3_1 lab=OUTP}
C {lab_pin.sym} 1800 -170 0 1 {name=l3_2 lab=A3[7:0]}
C {sg13g2_pr/cap_cmim.sym} 2000 -200 0 0 {name=CB3[7:0] model=cap_cmim w=8.3e-6 l=8.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -230 0 1 {name=l3_3 lab=OUTN}
C {lab_pin.sym} 2000 -170 0 1 {name=l3_4 lab=B3[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -50 0 0 {name=MS3[7:0] l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -80 0 1 {name=l3_5 lab=A3[7:0]}
C {lab_pin.sym} 1780 -50 0 0 {name=l3_6 lab=GB3}
C {lab_pin.sym} 1820 -20 0 1 {name=l3_7 lab=B3[7:0]}
C {lab_pin.sym} 1820 -50 0 1 {name=l3_8 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1800 100 0 0 {name=RA3[7:0] w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 70 0 1 {name=l3_9 lab=A3[7:0]}
C {lab_pin.sym} 1800 130 0 1 {name=l3_10 lab=G3}
C {sg13g2_pr/rhigh.sym} 2000 100 0 0 {name=RB3[7:0] w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 70 0 1 {name=l3_11 lab=B3[7:0]}
C {lab_pin.sym} 2000 130 0 1 {name=l3_12 lab=G3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 280 0 0 {name=MIP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 250 0 1 {name=l3_13 lab=VDD}
C {lab_pin.sym} 1780 280 0 0 {name=l3_14 lab=CODE3}
C {lab_pin.sym} 1820 310 0 1 {name=l3_15 lab=GB3}
C {lab_pin.sym} 1820 280 0 1 {name=l3_16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MIN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l3_17 lab=GB3}
C {lab_pin.sym} 1780 400 0 0 {name=l3_18 lab=CODE3}
C {lab_pin.sym} 1820 430 0 1 {name=l3_19 lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l3_20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 280 0 0 {name=MJP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 250 0 1 {name=l3_21 lab=VDD}
C {lab_pin.sym} 1980 280 0 0 {name=l3_22 lab=GB3}
C {lab_pin.sym} 2020 310 0 1 {name=l3_23 lab=G3}
C {lab_pin.sym} 2020 280 0 1 {name=l3_24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MJN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l3_25 lab=G3}
C {lab_pin.sym} 1980 400 0 0 {name=l3_26 lab=GB3}
C {lab_pin.sym} 2020 430 0 1 {name=l3_27 lab=VSS}
C {lab_pin.sym} 2020 400 0 1 {name=l3_28 lab=VSS}
T {Bit 4, 16 unit(s)} 2400 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -200 0 0 {name=CA4[15:0] model=cap_cmim w=8.3e-6 l=8.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -230 0 1 {name=l4_1 lab=OUTP}
C {lab_pin.sym} 2400 -170 0 1 {name=l4_2 lab=A4[15:0]}
C {sg13g2_pr/cap_cmim.sym} 2600 -200 0 0 {name=CB4[15:0] model=cap_cmim w=8.3e-6 l=8.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -230 0 1 {name=l4_3 lab=OUTN}
C {lab_pin.sym} 2600 -170 0 1 {name=l4_4 lab=B4[15:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -50 0 0 {name=MS4[15:0] l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -80 0 1 {name=l4_5 lab=A4[15:0]}
C {lab_pin.sym} 2380 -50 0 0 {name=l4_6 lab=GB4}
C {lab_pin.sym} 2420 -20 0 1 {name=l4_7 lab=B4[15:0]}
C {lab_pin.sym} 2420 -50 0 1 {name=l4_8 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2400 100 0 0 {name=RA4[15:0] w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 70 0 1 {name=l4_9 lab=A4[15:0]}
C {lab_pin.sym} 2400 130 0 1 {name=l4_10 lab=G4}
C {sg13g2_pr/rhigh.sym} 2600 100 0 0 {name=RB4[15:0] w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 70 0 1 {name=l4_11 lab=B4[15:0]}
C {lab_pin.sym} 2600 130 0 1 {name=l4_12 lab=G4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 280 0 0 {name=MIP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 250 0 1 {name=l4_13 lab=VDD}
C {lab_pin.sym} 2380 280 0 0 {name=l4_14 lab=CODE4}
C {lab_pin.sym} 2420 310 0 1 {name=l4_15 lab=GB4}
C {lab_pin.sym} 2420 280 0 1 {name=l4_16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MIN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l4_17 lab=GB4}
C {lab_pin.sym} 2380 400 0 0 {name=l4_18 lab=CODE4}
C {lab_pin.sym} 2420 430 0 1 {name=l4_19 lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l4_20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 280 0 0 {name=MJP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 250 0 1 {name=l4_21 lab=VDD}
C {lab_pin.sym} 2580 280 0 0 {name=l4_22 lab=GB4}
C {lab_pin.sym} 2620 310 0 1 {name=l4_23 lab=G4}
C {lab_pin.sym} 2620 280 0 1 {name=l4_24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MJN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l4_25 lab=G4}
C {lab_pin.sym} 2580 400 0 0 {name=l4_26 lab=GB4}
C {lab_pin.sym} 2620 430 0 1 {name=l4_27 lab=VSS}
C {lab_pin.sym} 2620 400 0 1 {name=l4_28 lab=VSS}
T {Code inverters: the first drives the switch gates, the second the bias resistors.
Static during a count, so minimum sizes serve.} 0 520 0 0 0.2 0.2 {}
