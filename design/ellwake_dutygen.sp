* Duty-cycle clock generator
.subckt ellwake_dutygen clk vctrlp vctrln phi phib run pd vbp vbn vdd vss

* reset pulse from each rising clk edge
* Chain three delay cells, because one gives a pulse of only 0.3 ns at fast, too short to empty Ct.
Xclkinv clk_inv clk vdd vss sg13g2_inv_1
Xclkdelay1 clk_delay1 clk vdd vss sg13g2_dlygate4sd3_1
Xclkdelay2 clk_delay2 clk_delay1 vdd vss sg13g2_dlygate4sd3_1
Xclkdelay3 clk_late clk_delay2 vdd vss sg13g2_dlygate4sd3_1
Xpulse pulse clk_inv clk_late vdd vss sg13g2_nor2_1
Xruninv run_n run vdd vss sg13g2_inv_1
Xresetgate reset_n pulse run_n pd vdd vss sg13g2_nor3_1
Xresetdrive reset reset_n vdd vss sg13g2_inv_2

* transconductor tails
XMtailp sourcep vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ two unit sources, 10 uA
* Give the dump side the larger tail, so that the pair, fully switched, can raise the ramp current threefold
* and d reaches 0.3 at slow from a mid-range d near 0.55.
XMtailn sourcen vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=6 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ six unit sources, 30 uA

* degenerated input pair
* Keep the pair wide with each body on its own source, so that it stays in weak inversion and leaves the
* tails about 150 mV at 1.08 V, slow, -20 C with the inputs at 0.4 V.
XMinp ramp vctrlp sourcep sourcep sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ low Vsg for tail headroom
XMinn vss vctrln sourcen sourcen sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches the ramp side
XRdegen1 sourcep degen vss rppd w=0.5u l=20u b=0 $ 20 kOhm in all spreads d over about 0.6 V of vctrl
XRdegen2 degen sourcen vss rppd w=0.5u l=20u b=0 $ unit segment

* timing capacitor and reset
* The ramp charges on through the detector's threshold until the next reset pulse, so the detector never
* rests near its threshold. Steering the charge current away at the crossing parked the ramp just past
* the threshold with the detector output mid-rail.
XCt ramp vss cap_cmim w=12.8u l=12.8u $ 0.25 pF ramps to the inverter threshold in about half a period at 10 uA
XMreset ramp reset vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ empties Ct within the pulse at slow

* threshold detector
Xdetect phase ramp vdd vss sg13g2_inv_1
Xsharpen phase_n phase vdd vss sg13g2_inv_1

* non-overlap and drivers
* Each gate feeds back from the other driver's output, so the gap is three gate delays. Delay cells
* in the feedback added edges and time points to every period for no need of the R-MOSFET switches.
Xgatephi phi_pre phase_n phib pd vdd vss sg13g2_nor3_1
Xgatephib phib_pre phase phi pd vdd vss sg13g2_nor3_1
Xphimid phi_mid phi_pre vdd vss sg13g2_inv_2
Xphidrive phi phi_mid vdd vss sg13g2_inv_8
Xphibmid phib_mid phib_pre vdd vss sg13g2_inv_2
Xphibdrive phib phib_mid vdd vss sg13g2_inv_8

.ends
