* ellwakefilter top

.subckt ellwakefilter inp inn outp outn vcm clk clk_ref pd en trim0 trim1 trim2 trim3 trim4 vdd vss

* run from en and pd
Xenb enb en vdd vss sg13g2_inv_1
Xrun run pd enb vdd vss sg13g2_nor2_1

* clock entry
* The NOR with pd comes first so that its series pMOS, off in power-down, keeps a running
* bench clock from drawing current from vdd. The clock gates keep an asynchronous en from making a runt phase.
Xclkblock clkn clk pd vdd vss sg13g2_nor2_1
Xclkgate clkg clkn run vdd vss sg13g2_lgcp_1
Xrefblock refn clk_ref pd vdd vss sg13g2_nor2_1
Xrefgate refg refn run vdd vss sg13g2_lgcp_1

* bias
Xbias pd vbp vbpc vbn vbnc vdd vss ellwake_bias

* clock phases
Xdutygen clkg vctrlp vctrln phi phib run pd vbp vbn vdd vss ellwake_dutygen
Xrefphase refg phi1r phi2r run vdd vss ellwake_refphase

* integrator 1
Xopamp1 vg1n vg1p out1p out1n cmc1 pd vbp vbpc vbn vbnc vdd vss ellwake_opamp
Xcmfb1 out1p out1n vcm cmc1 pd vbp vbpc vbn vbnc vdd vss ellwake_cmfb

* integrator 2
Xopamp2 vg2n vg2p outp outn cmc2 pd vbp vbpc vbn vbnc vdd vss ellwake_opamp
Xcmfb2 outp outn vcm cmc2 pd vbp vbpc vbn vbnc vdd vss ellwake_cmfb

* master integrator
Xopamp3 vgmn vgmp vintp vintn cmc3 pd vbp vbpc vbn vbnc vdd vss ellwake_opamp
Xcmfb3 vintp vintn vcm cmc3 pd vbp vbpc vbn vbnc vdd vss ellwake_cmfb
Xmaster vgmp vgmn vintp vintn vctrlp vctrln vmp vmn vcm run pd vdd vss ellwake_master

* trim complements
Xtrimn0 trimn0 trim0 vdd vss sg13g2_inv_1
Xtrimn1 trimn1 trim1 vdd vss sg13g2_inv_1
Xtrimn2 trimn2 trim2 vdd vss sg13g2_inv_1
Xtrimn3 trimn3 trim3 vdd vss sg13g2_inv_1
Xtrimn4 trimn4 trim4 vdd vss sg13g2_inv_1

* drawn core
* The Rfb strings and the Csc sample switches cross to the other side here, outside the mirrored core.
Xcore inp inn vg1p vg1n out1p out1n vg2p vg2n outp outn outn outp vmp vmn vmn vmp vgmp vgmn
+ phi phib phi1r phi2r trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 vss ellwake_core

* estimated wire loads
* These plain capacitors are estimates of routing between blocks until the core is drawn and extracted.
Cwire_phi phi vss 60f
Cwire_phib phib vss 60f
Cwire_phi1r phi1r vss 30f
Cwire_phi2r phi2r vss 30f
Cwire_out1p out1p vss 20f
Cwire_out1n out1n vss 20f
Cwire_outp outp vss 20f
Cwire_outn outn vss 20f
Cwire_vctrlp vctrlp vss 10f
Cwire_vctrln vctrln vss 10f
Cwire_clkg clkg vss 10f
Cwire_refg refg vss 10f

.ends ellwakefilter
