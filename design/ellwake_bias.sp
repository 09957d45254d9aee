* Constant-gm bias
.subckt ellwake_bias pd vbp vbpc vbn vbnc vdd vss

* power-down control
Xpdinv pd_n pd vdd vss sg13g2_inv_1

* constant-gm core
XMn1 vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit sink, 5 uA
XMn2 vbp vbn nres vss sg13_lv_nmos w=8u l=1u ng=4 as=1.76p ad=1.36p ps=12.88u pd=9.44u $ four units, K = 4
XRs nres vss vss rppd w=0.5u l=33u b=0 $ 5 uA in XMn1 at typical
XMp1 vbn vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit source
XMp2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit source, diode

* cascode gate lines
XMp3 vbnc vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit source
XMn3 vbnc vbnc vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ an eighth of a unit lifts vbnc over vbn by a sink's saturation voltage
XMn4 vbpc vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit sink
XMp4 vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a sixteenth of a unit, same margin for the pMOS sources

* start-up
* The weak pull-up lifts st while the core carries no current, and the injector then pulls vbp low.
* Once vbn rises the sense device wins and the injector turns off. pd holds st low.
XMsupull st pd vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 0.3 uA
XMsusense st vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit sink outweighs the pull-up
XMsuinject vbp st vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls vbp from vdd
XMsuoff st pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds st low in power-down

* power-down clamps
XMoffp vbp pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ vbp to vdd
XMoffpc vbpc pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ vbpc to vdd
XMoffn vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ vbn to vss
XMoffnc vbnc pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ vbnc to vss

.ends
