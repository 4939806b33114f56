* three fingers of one device, one of them reversed, a second device and a shorted dummy
.subckt cell vdd vss a b g
X0 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.10p ps=1.00u w=2u l=0.5u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.2u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
C0 a b 1.5e-15
C1 a vss 2e-15
.ends cell
