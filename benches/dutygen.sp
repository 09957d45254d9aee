* ellwake_dutygen duty-cycle range
* The generator runs from its own bias, behind the top's clock entry, with phi and phib loaded by
* switches of the core's total width. vctrl steps through 41 levels from one end of its range to
* the other, and each level's duty cycle and phi edges are read.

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
* Standby lasts until 1 us and run follows. From 1.5 us the difference vctrlp - vctrln steps from
* -0.6 V to 0.6 V in 0.03 V steps, each held 8 clock periods (250 ns) and reached by a 10 ns edge.
Vctrlp ctrlpsrc 0 pwl(0 0.4 1490n 0.4 1500n 0.1 1740n 0.1 1750n 0.115 1990n 0.115 2000n 0.13
+ 2240n 0.13 2250n 0.145 2490n 0.145 2500n 0.16 2740n 0.16 2750n 0.175 2990n 0.175 3000n 0.19
+ 3240n 0.19 3250n 0.205 3490n 0.205 3500n 0.22 3740n 0.22 3750n 0.235 3990n 0.235 4000n 0.25
+ 4240n 0.25 4250n 0.265 4490n 0.265 4500n 0.28 4740n 0.28 4750n 0.295 4990n 0.295 5000n 0.31
+ 5240n 0.31 5250n 0.325 5490n 0.325 5500n 0.34 5740n 0.34 5750n 0.355 5990n 0.355 6000n 0.37
+ 6240n 0.37 6250n 0.385 6490n 0.385 6500n 0.4 6740n 0.4 6750n 0.415 6990n 0.415 7000n 0.43
+ 7240n 0.43 7250n 0.445 7490n 0.445 7500n 0.46 7740n 0.46 7750n 0.475 7990n 0.475 8000n 0.49
+ 8240n 0.49 8250n 0.505 8490n 0.505 8500n 0.52 8740n 0.52 8750n 0.535 8990n 0.535 9000n 0.55
+ 9240n 0.55 9250n 0.565 9490n 0.565 9500n 0.58 9740n 0.58 9750n 0.595 9990n 0.595 10000n 0.61
+ 10240n 0.61 10250n 0.625 10490n 0.625 10500n 0.64 10740n 0.64 10750n 0.655 10990n 0.655
+ 11000n 0.67 11240n 0.67 11250n 0.685 11490n 0.685 11500n 0.7)
Vctrln ctrlnsrc 0 pwl(0 0.4 1490n 0.4 1500n 0.7 1740n 0.7 1750n 0.685 1990n 0.685 2000n 0.67
+ 2240n 0.67 2250n 0.655 2490n 0.655 2500n 0.64 2740n 0.64 2750n 0.625 2990n 0.625 3000n 0.61
+ 3240n 0.61 3250n 0.595 3490n 0.595 3500n 0.58 3740n 0.58 3750n 0.565 3990n 0.565 4000n 0.55
+ 4240n 0.55 4250n 0.535 4490n 0.535 4500n 0.52 4740n 0.52 4750n 0.505 4990n 0.505 5000n 0.49
+ 5240n 0.49 5250n 0.475 5490n 0.475 5500n 0.46 5740n 0.46 5750n 0.445 5990n 0.445 6000n 0.43
+ 6240n 0.43 6250n 0.415 6490n 0.415 6500n 0.4 6740n 0.4 6750n 0.385 6990n 0.385 7000n 0.37
+ 7240n 0.37 7250n 0.355 7490n 0.355 7500n 0.34 7740n 0.34 7750n 0.325 7990n 0.325 8000n 0.31
+ 8240n 0.31 8250n 0.295 8490n 0.295 8500n 0.28 8740n 0.28 8750n 0.265 8990n 0.265 9000n 0.25
+ 9240n 0.25 9250n 0.235 9490n 0.235 9500n 0.22 9740n 0.22 9750n 0.205 9990n 0.205 10000n 0.19
+ 10240n 0.19 10250n 0.175 10490n 0.175 10500n 0.16 10740n 0.16 10750n 0.145 10990n 0.145
+ 11000n 0.13 11240n 0.13 11250n 0.115 11490n 0.115 11500n 0.1)
Rctrlp ctrlpsrc vctrlp 10k
Rctrln ctrlnsrc vctrln 10k

Xdut clkg vctrlp vctrln phi phib run pd vbp vbn vdd 0 ellwake_dutygen

* core switch gates and wiring as load
XMloadphi 0 phi 0 0 sg13_lv_nmos w=88u l=0.13u ng=44 as=15.8p ad=15.8p ps=176u pd=176u
XMloadphib 0 phib 0 0 sg13_lv_nmos w=44u l=0.13u ng=22 as=7.9p ad=7.9p ps=88u pd=88u
Cwirephi phi 0 100f
Cwirephib phib 0 100f

.options method=trap xmu=0.45 reltol=1e-3
* Trap damped by xmu=0.45, as in the whole-circuit benches, at 0.5 ns steps. Gear at 0.5 ns kept d
* within 0.004 of a run with 0.2 ns steps at typical, but stopped the typical run at 2.52 us once the
* non-overlap fed back from the drivers; the damped trap reads d within 0.009 of gear at slow and fast.
.control
set num_threads=1
save v(phi) v(phib) v(vdd)
tran 0.5n 11.75u 0 0.5n
meas tran supply avg v(vdd) from=0 to=11.75u
* standby level
meas tran phi_standby avg v(phi) from=0.7u to=0.95u
meas tran phib_standby avg v(phib) from=0.7u to=0.95u
echo "phi_standby_v = $&phi_standby"
echo "phib_standby_v = $&phib_standby"
* phi against vdd/2 at both ends of each time step
* Each step's time above vdd/2 is taken from the crossing placed by linear interpolation, since
* integrating a 0/1 vector would count half of each step that holds an edge.
let points = length(time)
let before = v(phi)[0,points-2] - supply/2
let after = v(phi)[1,points-1] - supply/2
let start = time[0,points-2]
let stop = time[1,points-1]
let width = stop - start
let mixed = (before ge 0) ne (after ge 0)
let upper = (before + after + abs(before - after))/2
let highpart = width*(((before ge 0) and (after ge 0)) + mixed*upper/(abs(after - before) + 1e-30))
let rising = (before lt 0) and (after ge 0)
* duty cycle and rising edges at each level, over its periods 3 to 6
* Each window starts at a rising edge of the bench clock, a breakpoint of its source, about 16 ns
* before phi rises, so a level whose every period has an edge counts exactly 4.
let lowest = 2
let highest = -1
let found = 0
let level = 0
while level < 41
  let difference = -0.6 + level*0.03
  let t1 = 1.5u + level*250n + 93.75n
  let t2 = t1 + 125n
  let inside = (start ge t1 - 1p) and (stop le t2 + 1p)
  let duty = mean(highpart*inside)*length(highpart)/125n
  let edges = floor(mean(rising*inside)*length(rising) + 0.5)
  echo "level $&level vctrl difference $&difference V duty $&duty edges $&edges"
  if edges eq 4
    let found = found + 1
    if duty lt lowest
      let lowest = duty
    end
    if duty gt highest
      let highest = duty
    end
  end
  let level = level + 1
end
if found gt 0
  echo "duty_min_edges = $&lowest"
  echo "duty_max_edges = $&highest"
else
  echo "no level has an edge in every period"
end
echo "levels_with_edges = $&found"
.endc
.end
