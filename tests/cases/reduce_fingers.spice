* reduce test case with MOS fingers and a floating net, written for tests/reduce.test
.subckt fingers d s g vss
X1 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 s g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.13u pre_layout=0
X4 d vss s vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
C1 n1 vss 2e-15
C2 n1 d 5e-16
Rfloat0 n1 0 1e15
C3 n2 d 2e-15
Rfloat1 n2 0 1e15
.ends fingers
