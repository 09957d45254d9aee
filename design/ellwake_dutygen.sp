* Duty-cycle clock generator
.subckt ellwake_dutygen clk vctrlp vctrln phi phib run pd vbp vbn vdd vss

* control inverter
Xruninv run_n run vdd vss sg13g2_inv_1

* set pulse from each rising clk edge
* The pulse only has to flip the latch, because Ct is emptied through the whole off-phase.
Xclkinv clk_n clk vdd vss sg13g2_inv_1
XMdelayp clk_late clk_n vdd vdd sg13_lv_pmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow inverter sets the pulse width
XMdelayn clk_late clk_n vss vss sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.2 to 0.5 ns over the corners
Xpulse set clk_n clk_late vdd vss sg13g2_nor2_1

* transconductor tails
XMtailp sourcep vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ two unit sources, 10 uA
* Give the dump side the larger tail, so that full steering can raise the ramp current threefold and d reaches
* 0.3 at slow from a mid-range d near 0.55.
XMtailn sourcen vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=6 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ six unit sources, 30 uA

* degenerated input pair
* Keep the pair wide with each body on its own source, so that it stays in weak inversion and leaves the
* tails about 150 mV at 1.08 V, slow, -20 C with the inputs at 0.4 V.
XMinp ramp vctrlp sourcep sourcep sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ low Vsg for tail headroom
XMinn vss vctrln sourcen sourcen sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches the ramp side
XRdegen1 sourcep degen vss rppd w=0.5u l=20u b=0 $ 20 kOhm in all spreads d over about 0.6 V of vctrl
XRdegen2 degen sourcen vss rppd w=0.5u l=20u b=0 $ unit segment

* timing capacitor and reset
* Ct is held empty for the whole off-phase, so the ramp current runs to vss through the reset switch
* and the ramp never rests near the detector's threshold.
XCt ramp vss cap_cmim w=12.8u l=12.8u $ 0.25 pF ramps to the inverter threshold in about half a period at 10 uA
XMreset ramp latch_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ empties Ct in 0.2 ns at slow
XMresetpd ramp pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds Ct empty in power-down

* threshold detector and latch
* In standby the latch is held set and the detector masked, so phi stays high while Ct charges to vdd.
Xdetect below ramp vdd vss sg13g2_inv_1
Xcross cross below run_n vdd vss sg13g2_nor2_1
Xlatchset latch_n set run_n latch vdd vss sg13g2_nor3_1
Xlatchreset latch cross latch_n vdd vss sg13g2_nor2_1

* non-overlap and drivers
Xgatephi phi_pre latch_n phib pd vdd vss sg13g2_nor3_1
Xgatephib phib_pre latch phi pd vdd vss sg13g2_nor3_1
Xphimid phi_mid phi_pre vdd vss sg13g2_inv_2
Xphidrive phi phi_mid vdd vss sg13g2_inv_8
Xphibmid phib_mid phib_pre vdd vss sg13g2_inv_2
Xphibdrive phib phib_mid vdd vss sg13g2_inv_8

.ends
