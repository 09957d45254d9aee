* reduce test case with trim cells, parallel and shorted devices, written for tests/reduce.test
.subckt trimcells cscp trim4 trimn4 trim3 trimn3 p q x vss
X1 cscp b1 cap_cmim l=3u w=3u
X2 b1 trim4 vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u pre_layout=0
X3 cscp trimn4 b1 vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u pre_layout=0
X4 cscp b2 cap_cmim l=3u w=3u
X5 b2 trim4 vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u pre_layout=0
X6 cscp trimn4 b2 vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u pre_layout=0
X7 cscp b3 cap_cmim l=3u w=3u
X8 b3 trim3 vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u pre_layout=0
X9 cscp trimn3 b3 vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u pre_layout=0
X10 p q cap_cmim l=4u w=4u
X11 p q cap_cmim l=2u w=8u
X12 vss vss cap_cmim l=0.1m w=3u
X13 vss vss vss rppd w=0.5u l=8u b=0
C1 b1 b2 2e-16
C2 b1 x 3e-16
C3 b2 x 3e-16
C4 b2 b3 2e-16
.ends trimcells
