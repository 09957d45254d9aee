* Reference clock phases
.subckt ellwake_refphase clk_ref phi1r phi2r run vdd vss

* run select
Xrunsel clk_ref_sel clk_ref run_n vdd vss sg13g2_nor2_1
Xruninv run_n run vdd vss sg13g2_inv_1

* non-overlap latch
* Hold phi1r high while run is low, so the Csc top plates sit on the master drive instead of
* floating between two open switches. Each output feeds back from its driver, so the gap is three
* gate delays.
Xgate1 phi1_pre clk_ref_sel phi2r vdd vss sg13g2_nor2_1
Xgate2 phi2_pre clk_ref phi1r run_n vdd vss sg13g2_nor3_1

* drivers
Xphi1mid phi1_mid phi1_pre vdd vss sg13g2_inv_1
Xphi1drive phi1r phi1_mid vdd vss sg13g2_inv_4 $ 100 fF of switch gates in 0.1 ns
Xphi2mid phi2_mid phi2_pre vdd vss sg13g2_inv_1
Xphi2drive phi2r phi2_mid vdd vss sg13g2_inv_4 $ 100 fF of switch gates in 0.1 ns

.ends
