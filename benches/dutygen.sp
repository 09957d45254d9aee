* ellwake_dutygen duty-cycle range
* The generator runs from its own bias, behind the top's clock entry, with phi and phib loaded by
* switches of the core's total width. vctrl steps from one end of its range to the other.

* supply and bias
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias pd vbp vbpc vbn vbnc vdd 0 ellwake_bias

* 32 MHz clock through 50 ohm, 0.5 ns edges, and the top's clock entry
Vclk clksrc 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
Rclk clksrc clk 50
Vrun runsrc 0 pwl(0 0 1u 0 1.001u {vdd})
Rrun runsrc run 50
Xclkblock clkn clk pd vdd 0 sg13g2_nor2_1
Xclkgate clkg clkn run vdd 0 sg13g2_lgcp_1

* vctrl steps, common mode 0.4 V
* Each level is held 1.5 us. Standby lasts until 1 us, run follows.
Vctrlp ctrlpsrc 0 pwl(0 0.4 1.5u 0.4 1.51u 0.1 3u 0.1 3.01u 0.25 4.5u 0.25 4.51u 0.4 6u 0.4 6.01u 0.55 7.5u 0.55 7.51u 0.7)
Vctrln ctrlnsrc 0 pwl(0 0.4 1.5u 0.4 1.51u 0.7 3u 0.7 3.01u 0.55 4.5u 0.55 4.51u 0.4 6u 0.4 6.01u 0.25 7.5u 0.25 7.51u 0.1)
Rctrlp ctrlpsrc vctrlp 10k
Rctrln ctrlnsrc vctrln 10k

Xdut clkg vctrlp vctrln phi phib run pd vbp vbn vdd 0 ellwake_dutygen

* core switch gates and wiring as load
XMloadphi 0 phi 0 0 sg13_lv_nmos w=88u l=0.13u ng=44 as=15.8p ad=15.8p ps=176u pd=176u
XMloadphib 0 phib 0 0 sg13_lv_nmos w=44u l=0.13u ng=22 as=7.9p ad=7.9p ps=88u pd=88u
Cwirephi phi 0 100f
Cwirephib phib 0 100f

.options method=gear reltol=1e-3
.control
set num_threads=1
save v(phi) v(phib) v(vdd)
tran 2n 9u 0 2n
meas tran supply avg v(vdd) from=0 to=9u
* standby level
meas tran phi_standby avg v(phi) from=0.7u to=0.95u
meas tran phib_standby avg v(phib) from=0.7u to=0.95u
echo "phi_standby_v = $&phi_standby"
echo "phib_standby_v = $&phib_standby"
* duty cycle at each vctrl level, over the last 16 periods of each
let level = 0
while level < 5
  let t1 = 2.5u + level*1.5u
  let t2 = t1 + 0.5u
  meas tran high_time integ v(phi) from=$&t1 to=$&t2
  let duty = high_time/supply/0.5u
  echo "duty_level$&level = $&duty"
  let level = level + 1
end
.endc
.end
