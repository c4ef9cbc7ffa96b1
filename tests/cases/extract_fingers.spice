* fingers for tests/extract.test, in the form of a capacitance-only extraction
.subckt fingers a b g vdd vss
X1 a g vss vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.3p ps=2.2u w=1u l=0.13u pre_layout=0
X2 vss g a vss sg13_lv_nmos ad=0.3p pd=2.2u as=0.2p ps=1.2u w=1u l=0.13u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.3p ps=2.2u w=1u l=0.13u pre_layout=0 m=2
X4 a g vss vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.3p ps=2.2u w=1u l=0.26u pre_layout=0
X5 b g vdd vdd sg13_lv_pmos ad=0.68p as=0.68p l=4u pd=4.68u pre_layout=0 ps=4.68u w=2u
X6 b g vdd vdd sg13_lv_pmos ad=0.68p as=0.68p l=4u pd=4.68u pre_layout=0 ps=4.68u w=2u
+ 
X7 a b cap_cmim w=5u l=5u
X8 a b cap_cmim w=5u l=5u
C0 a vss 1.5f
.ends
