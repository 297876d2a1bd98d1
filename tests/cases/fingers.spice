* three fingers of one pair half, one drawn the other way round, one with an outer diffusion
.subckt pair a b g vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=8u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.5p ps=2.6u w=1u l=8u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=8u pre_layout=0
X3 a vss b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=8u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=2u l=8u pre_layout=0
R0 a b rppd w=0.5u l=10u
C0 a g 1.5e-15
.ends pair
