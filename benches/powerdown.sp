* ellwakefilter power-down current
.include ../design/ellwakefilter.sp

* supply
Vdd vdd 0 {vdd}

* common-mode reference with its source resistance
Vref vcmsrc 0 {vcm}
Rref vcmsrc vcm 200
Cref vcm 0 2p

* both clocks running through 50 ohm, 0.5 ns edges
Vclk clksrc 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
Rclk clksrc clk 50
Vclkref refsrc 0 pulse(0 {vdd} 7n 0.5n 0.5n 124.5n 250n)
Rclkref refsrc clk_ref 50

* run until 1.5 us, then power-down with en still high
Vpd pdsrc 0 pwl(0 0 1.5u 0 1.501u {vdd})
Rpd pdsrc pd 50
Ven ensrc 0 {vdd}
Ren ensrc en 50

* inputs at the common mode, trim code 16
Vinp inpsrc 0 {vcm}
Rinp inpsrc inp 500
Vinn innsrc 0 {vcm}
Rinn innsrc inn 500
Vtrim4 trimsrc4 0 {vdd}
Rtrim4 trimsrc4 trim4 1k
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* next-stage load
Cloadp outp 0 2p
Cloadn outn 0 2p

Xdut inp inn outp outn vcm clk clk_ref pd en trim0 trim1 trim2 trim3 trim4 vdd 0 ellwakefilter

* Gear with reltol=1e-4: on the core with joined fingers, damped trap stopped at slow and gear with
* reltol=1e-3 at fast (design notes, Stops on the mirrored core).
.options method=gear reltol=1e-4 itl4=100 chgtol=1e-13
.control
set num_threads=1
save i(vdd) i(vinp) i(vinn) i(vref)
* Reach the operating point by a supply ramp, because Newton, gmin and source stepping fail on the whole circuit.
optran 0 0 0 1n 10u 5u
tran 1n 6.5u 0 1n
meas tran supply avg i(vdd) from=5.5u to=6.5u
meas tran inputp avg i(vinp) from=5.5u to=6.5u
meas tran inputn avg i(vinn) from=5.5u to=6.5u
meas tran reference avg i(vref) from=5.5u to=6.5u
let idd = -supply * 1e6
let iin = (abs(inputp) + abs(inputn)) * 1e6
let iref = abs(reference) * 1e6
echo "idd_ua = $&idd"
echo "input_ua = $&iin"
echo "vcm_ua = $&iref"
.endc
.end
