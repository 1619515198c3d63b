* ---------------------------------------------------------------------------
*  cap_cmim.spice   stand-in MIM capacitor of 1.5 fF/um2
* ---------------------------------------------------------------------------

.subckt cap_cmim PLUS MINUS w=1u l=1u
c1      PLUS   MINUS  {1.5e-3 * w * l}
.ends cap_cmim
