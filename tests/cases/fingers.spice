* three fingers of one device, a dummy, a second device and a capacitor
.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=5u l=0.5u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=90p ps=300u w=5u l=0.5u pre_layout=0
X4 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
X5 A VSS cap_cmim l=10u w=10u
Cw0 A B 1.5e-15
.ends pair
