* ---------------------------------------------------------------------------
*  code.inc   static bank code and enables from .param code
* ---------------------------------------------------------------------------

vc0    c0     0  {vdd*(floor(code/1)-2*floor(code/2))}
vc1    c1     0  {vdd*(floor(code/2)-2*floor(code/4))}
vc2    c2     0  {vdd*(floor(code/4)-2*floor(code/8))}
vc3    c3     0  {vdd*(floor(code/8)-2*floor(code/16))}
vc4    c4     0  {vdd*(floor(code/16)-2*floor(code/32))}
