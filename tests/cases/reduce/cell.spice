* two inner fingers of one device (one flipped), its end finger, a finger of
* another length and a lone device on other nets, and capacitors on ports
* and between the inner nets n1 and n2
.subckt cell A B G VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.13u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=0.5p pd=3u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X3 A G VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.3u pre_layout=0
X4 B G VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.13u pre_layout=0
X5 A B cap_cmim l=8.3u w=8.3u
Cw0 A VSS 1.5e-15
Cw1 A B 2.5e-16
Cw2 n1 n2 5e-17
Cw3 n1 A 5e-17
Cw4 n1 n2 2e-16
.ends cell
