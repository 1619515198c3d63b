#!/usr/bin/env bash
# ---------------------------------------------------------------------------
#  vt_bank_sch.sh   types out the regular bank schematic vt_bank.sch
# ---------------------------------------------------------------------------
# Usage: bash xschem/vt_bank_sch.sh > xschem/vt_bank.sch
set -eu

cat <<'EOF'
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
EOF

# one column a bit
y=-200
for k in 0 1 2 3 4; do
  n=$((1 << k))
  x=$((k * 600))
  if [ "$n" -eq 1 ]; then
    a="A$k"; b="B$k"; array=""
  else
    a="A$k[$((n - 1)):0]"; b="B$k[$((n - 1)):0]"; array="[$((n - 1)):0]"
  fi
  cat <<EOF
T {Bit $k, $n unit(s)} $x $((y - 60)) 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=CA$k$array model=cap_cmim w=8.3e-6 l=8.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} $x $((y - 30)) 0 1 {name=l${k}_1 lab=OUTP}
C {lab_pin.sym} $x $((y + 30)) 0 1 {name=l${k}_2 lab=$a}
C {sg13g2_pr/cap_cmim.sym} $((x + 200)) $y 0 0 {name=CB$k$array model=cap_cmim w=8.3e-6 l=8.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} $((x + 200)) $((y - 30)) 0 1 {name=l${k}_3 lab=OUTN}
C {lab_pin.sym} $((x + 200)) $((y + 30)) 0 1 {name=l${k}_4 lab=$b}
C {sg13g2_pr/sg13_lv_nmos.sym} $x $((y + 150)) 0 0 {name=MS$k$array l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} $((x + 20)) $((y + 120)) 0 1 {name=l${k}_5 lab=$a}
C {lab_pin.sym} $((x - 20)) $((y + 150)) 0 0 {name=l${k}_6 lab=GB$k}
C {lab_pin.sym} $((x + 20)) $((y + 180)) 0 1 {name=l${k}_7 lab=$b}
C {lab_pin.sym} $((x + 20)) $((y + 150)) 0 1 {name=l${k}_8 lab=VSS}
C {sg13g2_pr/rhigh.sym} $x $((y + 300)) 0 0 {name=RA$k$array w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} $x $((y + 270)) 0 1 {name=l${k}_9 lab=$a}
C {lab_pin.sym} $x $((y + 330)) 0 1 {name=l${k}_10 lab=G$k}
C {sg13g2_pr/rhigh.sym} $((x + 200)) $((y + 300)) 0 0 {name=RB$k$array w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} $((x + 200)) $((y + 270)) 0 1 {name=l${k}_11 lab=$b}
C {lab_pin.sym} $((x + 200)) $((y + 330)) 0 1 {name=l${k}_12 lab=G$k}
C {sg13g2_pr/sg13_lv_pmos.sym} $x $((y + 480)) 0 0 {name=MIP$k l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} $((x + 20)) $((y + 450)) 0 1 {name=l${k}_13 lab=VDD}
C {lab_pin.sym} $((x - 20)) $((y + 480)) 0 0 {name=l${k}_14 lab=CODE$k}
C {lab_pin.sym} $((x + 20)) $((y + 510)) 0 1 {name=l${k}_15 lab=GB$k}
C {lab_pin.sym} $((x + 20)) $((y + 480)) 0 1 {name=l${k}_16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} $x $((y + 600)) 0 0 {name=MIN$k l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} $((x + 20)) $((y + 570)) 0 1 {name=l${k}_17 lab=GB$k}
C {lab_pin.sym} $((x - 20)) $((y + 600)) 0 0 {name=l${k}_18 lab=CODE$k}
C {lab_pin.sym} $((x + 20)) $((y + 630)) 0 1 {name=l${k}_19 lab=VSS}
C {lab_pin.sym} $((x + 20)) $((y + 600)) 0 1 {name=l${k}_20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} $((x + 200)) $((y + 480)) 0 0 {name=MJP$k l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} $((x + 220)) $((y + 450)) 0 1 {name=l${k}_21 lab=VDD}
C {lab_pin.sym} $((x + 180)) $((y + 480)) 0 0 {name=l${k}_22 lab=GB$k}
C {lab_pin.sym} $((x + 220)) $((y + 510)) 0 1 {name=l${k}_23 lab=G$k}
C {lab_pin.sym} $((x + 220)) $((y + 480)) 0 1 {name=l${k}_24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} $((x + 200)) $((y + 600)) 0 0 {name=MJN$k l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} $((x + 220)) $((y + 570)) 0 1 {name=l${k}_25 lab=G$k}
C {lab_pin.sym} $((x + 180)) $((y + 600)) 0 0 {name=l${k}_26 lab=GB$k}
C {lab_pin.sym} $((x + 220)) $((y + 630)) 0 1 {name=l${k}_27 lab=VSS}
C {lab_pin.sym} $((x + 220)) $((y + 600)) 0 1 {name=l${k}_28 lab=VSS}
EOF
done

cat <<'EOF'
T {Code inverters: the first drives the switch gates, the second the bias resistors.
Static during a count, so minimum sizes serve.} 0 520 0 0 0.2 0.2 {}
EOF
