* ---------------------------------------------------------------------------
*  prestart.inc   loop output started near its regulated level
* ---------------------------------------------------------------------------

* The tail control device runs in weak inversion, so the regulated VCTRL moves
* by about 0.1 V with process and temperature. A copy of it, diode-connected
* at the code's expected tail-diode current (about 2.2 mA of tail at code 31,
* 3.5 mA at code 0), holds VCTRL through a switch during the operating point
* and the first nanosecond. The loop then takes over from its own level.
vrsup  rsup   0  {vdd}
irep   rsup   vrep  {44u + 26u*(1 - code/31)}
xrep   vrep   vrep  0  0  sg13_lv_nmos w=100u l=0.3u ng=25
srep   vrep   xdut.xcore.vctrl  sctl  0  prestart
vsctl  sctl   0  pwl(0 1 1n 1 1.01n 0)
.model prestart sw vt=0.5 vh=0 ron=10 roff=1e12
