gempix disc_noise: preamplifier gain, bandwidth and input-referred noise of gempix_disc (.noise)
.param vb=0.58 vthl=0.70 vthh=0.85
.option gmin=1e-15
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VBE bias_en 0 {vdd}
VAZ az 0 pwl(0 {vdd} 1.0u {vdd} 1.0002u 0)
VAI azi 0 pwl(0 {vdd} 1.0125u {vdd} 1.0127u 0)
VCK chk 0 pwl(0 0 1.025u 0 1.0252u {vdd})
VTR thr 0 0
VRD ready 0 0
* bias stand-in: the two unit diodes of gempix_bias at 1 uA
IBP vbp vssa 1u
XDBP vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
IBN vdda vbn 1u
XDBN vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
VCP vcp 0 {vdd-0.95}
VCN vcn 0 0.8
VTL vthl 0 {vthl}
VTH vthh 0 {vthh}
VIN inp 0 dc {vb} ac 1 pwl(0 {vb} 1.5u {vb} 1.5001u {vb+0.002})
XDUT inp dout dchk az azi chk thr ready vthl vthh bias_en vbp vbn vcp vcn vdda vssa gempix_disc
CDOUT dout 0 20f

.control
* AZ state, where no node floats (design review R5)
noise v(xdut.or, xdut.og) vin dec 20 1e6 1e9
setplot noise1
* 20 points a decade from 1 MHz: index 20 is 10 MHz
let on10 = onoise_spectrum[20]
let f10 = frequency[20]
setplot noise2
let vn_out = onoise_total
tran 0.05n 1.7u 0 1n
let dd = v(xdut.or) - v(xdut.og)
meas tran d0 find dd at=1.49u
meas tran d1 find dd at=1.69u
let dstep = d1 - d0
let d10 = d0 + 0.1*dstep
let d90 = d0 + 0.9*dstep
meas tran t10 when dd=d10 rise=1 from=1.5u
meas tran t90 when dd=d90 rise=1 from=1.5u
let gain_pre = dstep/0.002
let tau_ns = (t90 - t10)/2.2*1e9
let vn_in_uv = noise2.vn_out/gain_pre*1e6
let vn_out_uv = noise2.vn_out*1e6
let en_10mhz_nv = noise1.on10/gain_pre*1e9
echo "f_check_hz = $&noise1.f10"
echo "gain_pre = $&gain_pre"
echo "tau_ns = $&tau_ns"
echo "vn_in_uv = $&vn_in_uv"
echo "vn_out_uv = $&vn_out_uv"
echo "en_10mhz_nv = $&en_10mhz_nv"
.endc
.end
