* stab: loop gain of the CSA's Cf loop (design figure: phase margin), gempix_csa with the bias block
* The loop is broken at FB, which the top level ties to OUT, by a Tian probe (a 0 V source in series
* between OUT and FB plus a current source into FB): two AC runs, voltage then current injection, give
* the bilateral loop gain T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(OUT)/v(FB), Ti = i(OUT side)/i(FB side).
* The probe leaves the operating point untouched (closed loop at DC).
* Prints pm_deg (phase margin at the last unity crossing of |T|) and ugf_mhz.
* cdet: detector capacitance on IN (the sign-off tool sets 0 or 100f).
.param cdet=100f

Vdda vdda 0 {vdd}
* controls: active state, reset open (static levels from the sequencer's buffers)
Ven  ben 0 {vdd}
Vrst rst 0 0
* VBL from the column DAC through the column line (10 kOhm, 1 pF)
Vbl  vbl_dac 0 0.45
Rbl  vbl_dac vbl 10k
Cbl  vbl 0 1p
* IREF: 1 uA from a kit pfet source on VDDA (mirror of the bench reference), through the column line
Iref_b gref 0 1u
XPR  gref gref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS  col  gref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rcol col iref 10k
Ccol col 0 1p
XBIAS iref ben vbp vcp vbn vcn vbk vdda 0 gempix_bias

XCSA in inj out fb vbl rst ben vbp vcp vbn vcn vbk vdda 0 gempix_csa
* sensor: detector capacitance and 5 nA leakage out of IN
Cdet in 0 {cdet}
Ileak in 0 5n
* injection input held at a DC level (a pulser's output)
Vinj inj 0 0
* load: the discriminator's input (PMOS gate and switch, ~20 fF) plus a 5 fF wire estimate
Cload out 0 25f
* Tian probe
Vprb fb out dc 0 ac 1
Iprb 0 fb dc 0 ac 0

.control
save v(out) v(fb) i(vprb)
ac dec 40 1k 10g
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 40 1k 10g
let tv = -ac1.v(out)/ac1.v(fb)
let iy = i(vprb)
let ti = iy/(1 - iy)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tl)
let tph = cph(tl)*180/pi
meas ac ugf_hz when tmag=1 cross=last
meas ac ph_at_ugf find tph at=ugf_hz
let pm = 180 + ph_at_ugf
let ugfm = ugf_hz/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugfm"
.endc
.end
