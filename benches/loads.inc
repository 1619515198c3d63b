* ---------------------------------------------------------------------------
*  loads.inc   next-stage, tester and reference loads of valtank
* ---------------------------------------------------------------------------

* mixer inputs, 100 fF each
xlop   lop    0  cap_cmim w=8.1u l=8.1u
xlon   lon    0  cap_cmim w=8.1u l=8.1u

* production tester
catp   atestp 0  10p
ratp   atestp 0  1meg
catn   atestn 0  10p
ratn   atestn 0  1meg
cct    ctest  0  2p

* bench reference source impedance
rref   iref   0  1meg
cref   iref   0  1p

* charge pump and loop filter on VTUNE
rtune  vtsrc  vtune 10k
ctune  vtune  0  20p
