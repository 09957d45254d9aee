* Reference clock phases
.subckt ellwake_refphase clk_ref phi1r phi2r run vdd vss

* input buffers
Xrefinv clk_ref_n clk_ref vdd vss sg13g2_inv_1
Xrefbuf clk_ref_buf clk_ref vdd vss sg13g2_buf_1
Xruninv run_n run vdd vss sg13g2_inv_1

* non-overlap latch
* Feed each output back through two delay cells, so that the gap stays above 1 ns at fast.
Xgate1 phi1_pre clk_ref_n phi2_late run_n vdd vss sg13g2_nor3_1
Xgate2 phi2_pre clk_ref_buf phi1_late run_n vdd vss sg13g2_nor3_1
Xdelay1a phi1_delay phi1r vdd vss sg13g2_dlygate4sd3_1
Xdelay1b phi1_late phi1_delay vdd vss sg13g2_dlygate4sd3_1
Xdelay2a phi2_delay phi2r vdd vss sg13g2_dlygate4sd3_1
Xdelay2b phi2_late phi2_delay vdd vss sg13g2_dlygate4sd3_1

* drivers
Xphi1mid phi1_mid phi1_pre vdd vss sg13g2_inv_1
Xphi1drive phi1r phi1_mid vdd vss sg13g2_inv_4 $ 100 fF of switch gates in 0.1 ns
Xphi2mid phi2_mid phi2_pre vdd vss sg13g2_inv_1
Xphi2drive phi2r phi2_mid vdd vss sg13g2_inv_4 $ 100 fF of switch gates in 0.1 ns

.ends
