* Csc trim array by AC at each code
Xcore inp inn vg1p vg1n out1p out1n vg2p vg2n out2p out2n out2n out2p vmp vmn vmn vmp vgmp vgmn
+ phi phib phi1r phi2r trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 0 ellwake_core

* biquad held at its operating point
Vinp inp 0 dc 0.4
Vinn inn 0 dc 0.4
Vout1p out1p 0 dc 0.4
Vout1n out1n 0 dc 0.4
Vout2p out2p 0 dc 0.4
Vout2n out2n 0 dc 0.4
Vvg1p vg1p 0 dc 0.2
Vvg1n vg1n 0 dc 0.2
Vvg2p vg2p 0 dc 0.2
Vvg2n vg2n 0 dc 0.2

* master drive, R branches open
Vvmp vmp 0 dc 0.25
Vvmn vmn 0 dc 0.05
Vvgmp vgmp 0 dc 0.15 ac 1
Vvgmn vgmn 0 dc 0.15 ac 1
Vphi phi 0 dc 0
Vphib phib 0 dc {vdd}

* array on the dump phase
Vphi1r phi1r 0 dc 0
Vphi2r phi2r 0 dc {vdd}
Vtrim0 trim0 0 dc {vdd}
Vtrim1 trim1 0 dc {vdd}
Vtrim2 trim2 0 dc {vdd}
Vtrim3 trim3 0 dc {vdd}
Vtrim4 trim4 0 dc {vdd}
Vtrimn0 trimn0 0 dc 0
Vtrimn1 trimn1 0 dc 0
Vtrimn2 trimn2 0 dc 0
Vtrimn3 trimn3 0 dc 0
Vtrimn4 trimn4 0 dc 0

.control
set num_threads=1
setplot const
let high = @vtrim0[dc]
let omega = 2*pi*1e6

* Each side's array is a capacitor in series with its dump switch, so Csc is taken from the
* imaginary part of the impedance left after the node's own admittance (array on the sample
* phase) is removed.
alter @vphi1r[dc] = high
alter @vphi2r[dc] = 0
ac lin 1 1meg 1meg
let yp = -i(vvgmp)
let yn = -i(vvgmn)
setplot const
let basep = ac1.yp
let basen = ac1.yn
alter @vphi1r[dc] = 0
alter @vphi2r[dc] = high

let csc = vector(32)*0 - 1
let code = 0
while code < 32
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  alter @vtrim0[dc] = b0*high
  alter @vtrim1[dc] = b1*high
  alter @vtrim2[dc] = b2*high
  alter @vtrim3[dc] = b3*high
  alter @vtrim4[dc] = b4*high
  alter @vtrimn0[dc] = (1 - b0)*high
  alter @vtrimn1[dc] = (1 - b1)*high
  alter @vtrimn2[dc] = (1 - b2)*high
  alter @vtrimn3[dc] = (1 - b3)*high
  alter @vtrimn4[dc] = (1 - b4)*high
  destroy all
  ac lin 1 1meg 1meg
  let cp = -1/(omega*imag(1/(-i(vvgmp) - basep)))
  let cn = -1/(omega*imag(1/(-i(vvgmn) - basen)))
  let csc[code] = (cp + cn)/2
  let code = code + 1
end

* print only when every code gave a capacitance
let bad = 0
let code = 0
while code < 32
  if csc[code] < 0.5p
    let bad = bad + 1
  end
  if csc[code] > 5p
    let bad = bad + 1
  end
  let code = code + 1
end
if bad > 0
  echo csc bench error, capacitance missing or out of range at $&bad codes
else
  let mid = csc[16]
  let code = 0
  while code < 31
    let step = (csc[code + 1] - csc[code])/mid*100
    echo step_pct = $&step
    let code = code + 1
  end
  let below = (mid - csc[0])/mid*100
  let above = (csc[31] - mid)/mid*100
  echo span_pct = $&below
  echo span_pct = $&above
end
.endc
.end
