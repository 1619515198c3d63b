* one unit of bit 0 and two of bit 1, each a switch of two fingers between
* nets that reach OUTP and OUTN through MIM capacitors, with a bias resistor
* each, wiring capacitors inside a unit, between units of one bit, between
* the bits and to the ports
.subckt bank OUTP OUTN gb0 gb1 VSS
X0 a0 gb0 b0 VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=0.13u pre_layout=0
X1 b0 gb0 a0 VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=0.13u pre_layout=0
X2 a1 gb1 b1 VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=0.13u pre_layout=0
X3 a1 gb1 b1 VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=0.13u pre_layout=0
X4 a2 gb1 b2 VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=0.13u pre_layout=0
X5 b2 gb1 a2 VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=0.13u pre_layout=0
X6 OUTP a0 cap_cmim l=8.3u w=8.3u
X7 OUTN b0 cap_cmim l=8.3u w=8.3u
X8 OUTP a1 cap_cmim l=8.3u w=8.3u
X9 OUTN b1 cap_cmim l=8.3u w=8.3u
X10 OUTP a2 cap_cmim l=8.3u w=8.3u
X11 OUTN b2 cap_cmim l=8.3u w=8.3u
X12 a1 VSS VSS rhigh l=15u w=0.5u
X13 a2 VSS VSS rhigh l=15u w=0.5u
Cw0 a0 b0 2e-16
Cw1 a1 a2 3e-16
Cw2 a1 OUTP 1e-15
Cw3 a2 OUTP 2e-15
Cw4 a0 a1 4e-16
Cw5 b2 VSS 5e-16
.ends bank
