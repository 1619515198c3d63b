* ---------------------------------------------------------------------------
*  vt_core.spice   VCO core: tank, pair, tail, bias and amplitude loop
* ---------------------------------------------------------------------------

.include ../build/coil/vt_coil.spice

.subckt vt_core OUTP OUTN VTUNE CODE0 CODE1 CODE2 CODE3 CODE4 EN IREF
+ ATEST_EN ATESTP ATESTN NBIAS VDD VSS

* tank
xcoil   OUTP OUTN VSS                                   vt_coil
+       rsq_tm2={rsq_tm2} rsq_tm1={rsq_tm1}
xbank   OUTP OUTN CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS vt_bank
xvar    OUTP OUTN VTUNE VSS                             vt_varactor
xpair   PAIRP PAIRN TAIL VSS                            vt_pair

* sense ammeters: the pair's own current, so that the gm and phase-noise
* benches can split its admittance from the rest of the tank
vpp     OUTP PAIRP 0
vpn     OUTN PAIRN 0

* bias and tail
xtail   VDD IREF EN VCTRL TAIL VSS                      vt_tail
xbias   VDD IREF NBIAS VB VSS                           vt_bias

* amplitude loop
xdet    OUTP OUTN VB IREF DET REP ATEST_EN ATESTP ATESTN VDD VSS vt_detector
xaac    DET REP NBIAS IREF EN VCTRL VDD VSS             vt_aac

* wire loads
* Only the bias and loop nets that cross the core are estimated here. The
* 150 um tank run from the coil is part of the coil model, and the tail strap
* and the tank wiring inside the pair and the bank come from their extraction.
xwi     IREF  VSS  cparasitic  c=30f
xwb     NBIAS VSS  cparasitic  c=30f
xwc     VCTRL VSS  cparasitic  c=10f
xwd     DET   VSS  cparasitic  c=10f
.ends vt_core
