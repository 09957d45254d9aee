* reduce test case with two subcircuits, which the script refuses
.subckt one a vss
C1 a vss 1e-15
.ends one
.subckt two a vss
C1 a vss 1e-15
.ends two
