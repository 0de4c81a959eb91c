* small extracted cell: parallel fingers, a reversed finger, a longer device, a drain on
* another net, a shorted dummy, a cap_cmim and wire capacitors
.subckt merge_case VDD VSS GP OUT RDS
X0 OUT GP VDD VDD sg13_hv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X1 VDD GP OUT VDD sg13_hv_pmos ad=0.76p pd=4.38u as=0.5p
+ ps=3u w=4u l=0.5u pre_layout=0
X2 OUT GP VDD VDD sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X3 OUT GP VDD VDD sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X4 RDS GP VDD VDD sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X5 VDD VDD VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X6 RDS OUT VSS VSS sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=2u pre_layout=0
X7 OUT VSS cap_cmim l=18.25u w=18.25u
Cw0 OUT GP 1.5e-15
Cw1 OUT VSS 2.5e-15
Cw2 RDS VSS 0.25f
.ends merge_case
