* test input of tests/test_layout_netlists.py: a flat extracted cell in the form Magic writes
.subckt core LX VOUT VDD VSS PON
X0 LX xpsw_gp1 xpsw_mid VOUT sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.2u pre_layout=0
X1 xpsw_mid xpsw_gp1 LX VOUT sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.2u pre_layout=0
X2 xpsw_mid xpsw_gp2 VOUT VOUT sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.3u pre_layout=0
X3 VOUT xpsw_gp2 xpsw_mid VOUT sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.3u pre_layout=0
X4 xpsw_gp2 PON VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0
X5 xpsw_gp2 PON VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u l=0.13u pre_layout=0
X6 xpsw_gp2 PON VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.5u pre_layout=0
X7 xzcs_r1 xzcs_out VSS rhigh l=20u w=0.5u b=0
Cw0 xpsw_gp2 VSS 1.5e-15
.ends core
