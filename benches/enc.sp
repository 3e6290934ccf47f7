* enc: equivalent noise charge of gempix_csa with a 100 fF detector and 5 nA leakage

* ENC = output noise at OUT (.noise, 1 kHz to 10 GHz) over the peak gain of a 1500 e, 1 ns pulse.
* The leakage source is noiseless in ngspice, so its shot noise 2*q*IL comes from a resistor of
* 2*kT/(q*IL) held at 27 C and AC-coupled to IN.
.param cdet=100f

Vdda vdda 0 {vdd}
* CONTROLS
* active state, reset open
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

XCSA in inj out out vbl rst ben vbp vcp vbn vcn vbk vdda 0 gempix_csa
* SENSOR
* detector, leakage out of IN with its shot noise, and 1500 e in 1 ns out of IN
Cdet in 0 {cdet}
Ileak in 0 5n
Rshot in nshot {2*1.380649e-23*300.15/(1.602177e-19*5n)} temp=27
Cshot nshot 0 10n
.param qsig={1500*1.602177e-19}
Isig in 0 dc 0 ac 1 pwl(0 0 20n 0 20.1n {qsig/1n} 21n {qsig/1n} 21.1n 0)
Vinj inj 0 0
* load: the discriminator's input (PMOS gate and switch, ~20 fF) plus a 5 fF wire estimate
Cload out 0 25f
.option sparse

.control
* noise first (a save list would drop the noise vectors); one summary point gives the noise by device
noise v(out) isig dec 20 1k 10g 1
setplot noise2
let vn = onoise_total
let n_in = onoise_total.m.xcsa.xm1.msky130_fd_pr__nfet_01v8
let n_pair = onoise_total.m.xcsa.xk1.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xcsa.xk2.msky130_fd_pr__pfet_01v8^2
let n_tail = onoise_total.m.xcsa.xkt1.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xcsa.xkt2.msky130_fd_pr__pfet_01v8^2
let n_mir = onoise_total.m.xcsa.xkm1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xcsa.xkm2.msky130_fd_pr__nfet_01v8^2
let n_leak = onoise_total_rshot
let sh_in = 100*n_in^2/vn^2
let sh_krum = 100*(n_pair + n_tail + n_mir)/vn^2
let sh_leak = 100*n_leak^2/vn^2
save v(out)
tran 10p 80n
meas tran vbase find v(out) at=19n
meas tran vpeak max v(out) from=20n to=80n
let gain = (vpeak - vbase)/1500
let enc = noise2.vn/gain
let gainuv = gain*1e6
let vnuv = noise2.vn*1e6
echo "enc_e = $&enc"
echo "gain_uv_per_e = $&gainuv"
echo "vnoise_uv = $&vnuv"
echo "noise_in_dev_pct = $&noise2.sh_in"
echo "noise_krum_pct = $&noise2.sh_krum"
echo "noise_leak_pct = $&noise2.sh_leak"
.endc
.end
