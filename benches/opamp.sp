* ellwake_opamp alone
* One opamp with its CMFB and the bias block, loaded as integrator 1 in the held on-phase. Each
* input carries the branches Rin, Rfb and RQ and the bias resistor Rb, the output C1, 2 pF and the
* next integrator's branch. Figures are the opamp's supply current, the output common mode, the
* input offset (mismatch samples), and the DC gain and unity-gain frequency under this load.

* supply, references and bias
Vdd vdd 0 {vdd}
Vopamp vdd vddamp 0
Vpd pd 0 0
Vcm vcm 0 {vcm}
Vnext next 0 0.2
Xbias pd vbp vbpc vbn vbnc vdd 0 ellwake_bias
Xopamp gp gn outp outn cmc pd vbp vbpc vbn vbnc vddamp 0 ellwake_opamp
Xcmfb outp outn vcm cmc pd vbp vbpc vbn vbnc vdd 0 ellwake_cmfb

* input branches
Vinp inp 0 dc {vcm} ac 0.5
Vinn inn 0 dc {vcm} ac -0.5
Rinp inp gp 80k
Rinn inn gn 80k
Rfbp vcm gp 80k
Rfbn vcm gn 80k
Rbp gp 0 46.7k
Rbn gn 0 46.7k

* feedback, crossed as in the filter
Rqp outn gp 53.3k
Rqn outp gn 53.3k
C1p outn gp 4p
C1n outp gn 4p

* output load
Cloadp outp 0 2p
Cloadn outn 0 2p
Rnextp outp next 80k
Rnextn outn next 80k

* Nodesets near the operating point, because Newton alone fails in some mismatch samples.
.nodeset v(outp)=0.4 v(outn)=0.4 v(gp)=0.27 v(gn)=0.27 v(cmc)=0.65 v(vbp)=0.69 v(vbn)=0.36
.nodeset v(xopamp.first1)=0.41 v(xopamp.first2)=0.41 v(xopamp.fold1)=0.2 v(xopamp.fold2)=0.2

.options reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(gp) v(gn) i(vopamp)
op
let idd_ua = i(vopamp) * 1e6
let output_cm_mv = 500 * (v(outp) + v(outn))
let offset_mv = 1000 * (v(gp) - v(gn))
let input_mv = 500 * (v(gp) + v(gn))
echo "idd_ua = $&idd_ua"
echo "output_cm_mv = $&output_cm_mv"
echo "offset_mv = $&offset_mv"
echo "input_mv = $&input_mv"
ac dec 20 10 1g
let gain = mag((v(outp) - v(outn)) / (v(gp) - v(gn)))
let gain_db = db(gain[0])
meas ac unity_hz when gain=1
let gbw_mhz = unity_hz / 1e6
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
