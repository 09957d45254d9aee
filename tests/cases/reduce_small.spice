* reduce test case, written for tests/reduce.test
.subckt tiny a b cscp vss
X1 a b vss rppd l=8.48u w=0.5u b=0
C1 a b 5e-16
C2 a vss 2e-15
C3 a b 4e-16
C4 b cscp 3e-16
C5 a cscp 2e-15
C6 b vss 1.0f
X2 cscp bp cap_cmim l=3.44u w=3.44u
C7 bp a 2e-16
.ends tiny
