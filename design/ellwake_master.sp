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
* Units of 2 kOhm give 25 uA, so that the switched branches move vmp and vmn by about 1 mV.
XRdiv1 vcm div1 vss rppd w=2u l=15u b=0 $ 2 kOhm unit, 3:4:1 split gives 0.25 V and 0.05 V
XRdiv2 div1 div2 vss rppd w=2u l=15u b=0 $ unit segment
XRdiv3 div2 vmp vss rppd w=2u l=15u b=0 $ unit segment
XRdiv4 vmp div3 vss rppd w=2u l=15u b=0 $ unit segment
XRdiv5 div3 div4 vss rppd w=2u l=15u b=0 $ unit segment
XRdiv6 div4 div5 vss rppd w=2u l=15u b=0 $ unit segment
XRdiv7 div5 vmn vss rppd w=2u l=15u b=0 $ unit segment
XRdiv8 vmn div6 vss rppd w=2u l=15u b=0 $ unit segment
XMdivoff div6 pd_n vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 40 Ohm, under 2% of the bottom unit
XCvmp vmp vss cap_cmim w=44.7u l=44.7u $ 3 pF holds vmp against the 32 MHz branch current
XCvmn vmn vss cap_cmim w=44.7u l=44.7u $ 3 pF holds vmn against the same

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
