* ---------------------------------------------------------------------------
*  tank.inc   vt_core's tank with the pair behind ammeters
* ---------------------------------------------------------------------------

* The same blocks and wire loads as vt_core and valtank, with the loop
* amplifier left to the deck. The pair hangs on the tank through two
* ammeters, so that its own admittance can be split from the rest.

.include build/coil/vt_coil.spice

vdd    vdd    0  {vdd}
vtune  vtune  0  {vdd/2}
ven    en     0  {vdd}
iref   iref   0  100u
rref   iref   0  1meg
vatp   atestp 0  0
vatn   atestn 0  0

xcoil  outp outn 0                          vt_coil
xbank  outp outn c0 c1 c2 c3 c4 vdd 0       vt_bank
xvar   outp outn vtune 0                    vt_varactor
vpp    outp   pairp 0
vpn    outn   pairn 0
xpair  pairp pairn tail 0                   vt_pair
xtail  vdd iref en vctrl tail 0             vt_tail
xbias  vdd iref nbias vb 0                  vt_bias
xdet   outp outn vb iref det rep 0 atestp atestn vdd 0 vt_detector
xbuf   outp outn nbias lop lon cko vdd 0    vt_buffer
xdiv   cko div2 vdd 0                       vt_div2

xwp    outp   0  cparasitic c=20f
xwn    outn   0  cparasitic c=20f
xwt    tail   0  cparasitic c=40f
xwi    iref   0  cparasitic c=30f
xwb    nbias  0  cparasitic c=30f
xwck   cko    0  cparasitic c=5f
xlop   lop    0  cap_cmim w=8.1u l=8.1u
xlon   lon    0  cap_cmim w=8.1u l=8.1u

* differential test current into the tank
iin    outn   outp dc 0 ac 1
