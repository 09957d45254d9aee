* Master loop integrator and drive
.subckt ellwake_master vgmp vgmn vintp vintn vctrlp vctrln vmp vmn vcm run pd vdd vss

* control inverters
Xruninv run_n run vdd vss sg13g2_inv_1
Xpdinv pd_n pd vdd vss sg13g2_inv_1

* integrating capacitors
XCIp vgmp vintp cap_cmim w=57.7u l=57.7u $ 5 pF sets a loop time constant of 1.2 to 2.3 us over the corners
XCIn vgmn vintn cap_cmim w=57.7u l=57.7u $ matches the p side

* reset switches, closed while run is low
XMresetpn vgmp run_n vintp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 1 kOhm with the pMOS over 0.1 to 0.7 V
XMresetpp vgmp run vintp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ covers outputs above the nMOS range
XMresetnn vgmn run_n vintn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the p side
XMresetnp vgmn run vintn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the p side

* drive divider from vcm
* Slow on purpose: 20.6 kOhm units recover over about 0.3 us, so each Csc sample's charge stays on
* the hold capacitors and the branches see the level that Csc samples.
XMdivon vcm pd_n div1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ wide, so its on-resistance is a small share of the 227 kOhm string; opens in power-down so the holds drain to vss
XRdiv1 div1 div2 vss rppd w=0.5u l=40u b=0 $ 20.6 kOhm unit; 2:8:1 split with 2.7 uA drawn from vmp gives 0.25 V and 0.05 V
XRdiv2 div2 vmp vss rppd w=0.5u l=40u b=0 $ unit segment
XRdiv3 vmp div3 vss rppd w=0.5u l=40u b=0 $ unit segment
XRdiv4 div3 div4 vss rppd w=0.5u l=40u b=0 $ unit segment
XRdiv5 div4 div5 vss rppd w=0.5u l=40u b=0 $ unit segment
XRdiv6 div5 div6 vss rppd w=0.5u l=40u b=0 $ unit segment
XRdiv7 div6 div7 vss rppd w=0.5u l=40u b=0 $ unit segment
XRdiv8 div7 div8 vss rppd w=0.5u l=40u b=0 $ unit segment
XRdiv9 div8 div9 vss rppd w=0.5u l=40u b=0 $ unit segment
XRdiv10 div9 vmn vss rppd w=0.5u l=40u b=0 $ unit segment
XRdiv11 vmn vss vss rppd w=0.5u l=40u b=0 $ unit segment
XCvm vmp vmn cap_cmim w=73u l=73u $ 8 pF holds vmp - vmn, which the lock reads
XCvmp vmp vss cap_cmim w=44.7u l=44.7u $ 3 pF holds the common mode of vmp
XCvmn vmn vss cap_cmim w=44.7u l=44.7u $ 3 pF holds the common mode of vmn

* vctrl smoothing
* Place the pole near 220 kHz rather than lower, to keep the loop well damped at slow where Kd is highest.
XRsp1 vintp smoothp1 vss rppd w=0.5u l=40u b=0 $ 288 kOhm in all, 20.6 kOhm segments
XRsp2 smoothp1 smoothp2 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsp3 smoothp2 smoothp3 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsp4 smoothp3 smoothp4 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsp5 smoothp4 smoothp5 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsp6 smoothp5 smoothp6 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsp7 smoothp6 smoothp7 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsp8 smoothp7 smoothp8 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsp9 smoothp8 smoothp9 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsp10 smoothp9 smoothp10 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsp11 smoothp10 smoothp11 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsp12 smoothp11 smoothp12 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsp13 smoothp12 smoothp13 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsp14 smoothp13 vctrlp vss rppd w=0.5u l=40u b=0 $ unit segment
XCsp vctrlp vss cap_cmim w=40.8u l=40.8u $ 2.5 pF, 0.72 us with the 288 kOhm

XRsn1 vintn smoothn1 vss rppd w=0.5u l=40u b=0 $ 288 kOhm in all, 20.6 kOhm segments
XRsn2 smoothn1 smoothn2 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsn3 smoothn2 smoothn3 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsn4 smoothn3 smoothn4 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsn5 smoothn4 smoothn5 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsn6 smoothn5 smoothn6 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsn7 smoothn6 smoothn7 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsn8 smoothn7 smoothn8 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsn9 smoothn8 smoothn9 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsn10 smoothn9 smoothn10 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsn11 smoothn10 smoothn11 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsn12 smoothn11 smoothn12 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsn13 smoothn12 smoothn13 vss rppd w=0.5u l=40u b=0 $ unit segment
XRsn14 smoothn13 vctrln vss rppd w=0.5u l=40u b=0 $ unit segment
XCsn vctrln vss cap_cmim w=40.8u l=40.8u $ 2.5 pF, 0.72 us with the 288 kOhm

.ends
