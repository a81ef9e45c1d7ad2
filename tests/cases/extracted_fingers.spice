* pair, extracted by Magic
.subckt pair a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.25p pd=1.5u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=2u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.4p pd=3u as=0.4p ps=3u w=1u l=0.5u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.5u pre_layout=0
X5 a b cap_cmim l=5u w=5u
Cw0 a b 1.5e-16
.ends
