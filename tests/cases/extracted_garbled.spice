* a finger without its source area
.subckt pair a g vss
X0 a g vss vss sg13_lv_nmos ad=0.19p pd=1.38u ps=2u w=1u l=0.5u pre_layout=0
.ends
