* ellwake_bias start-up
* Case a ramps the supply over 20 us with pd low. Case b ramps it with pd high and lets pd fall
* 5 us later. Each case reads its reference current 5 us after its event, through a unit nMOS
* mirror on vbn. Each bias line carries 2 pF, an estimate of the gates it feeds in the filter.

* case a
Vdda vdda 0 pwl(0 0 20u {vdd})
Vpda pda 0 0
Xbiasa pda vbpa vbpca vbna vbnca vdda 0 ellwake_bias
Cvbpa vbpa vdda 2p
Cvbpca vbpca vdda 2p
Cvbna vbna 0 2p
Cvbnca vbnca 0 2p
Vproba vdda proba 0
XMproba proba vbna 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* case b
Vddb vddb 0 pwl(0 0 20u {vdd})
Vpdb pdb 0 pwl(0 0 20u {vdd} 25u {vdd} 25.001u 0)
Xbiasb pdb vbpb vbpcb vbnb vbncb vddb 0 ellwake_bias
Cvbpb vbpb vddb 2p
Cvbpcb vbpcb vddb 2p
Cvbnb vbnb 0 2p
Cvbncb vbncb 0 2p
Vprobb vddb probb 0
XMprobb probb vbnb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vproba) i(vprobb)
tran 10n 30u
meas tran ia find i(vproba) at=25u
meas tran ib find i(vprobb) at=30u
let ibias_a = ia * 1e6
let ibias_b = ib * 1e6
echo "ibias_ua = $&ibias_a"
echo "ibias_ua = $&ibias_b"
.endc
.end
