gempix csa_pulse: gempix_csa with its bias cell: wake-up, gain, rise, ToT and swing, with 5 nA leakage
.param cf_nom=15f qe=1.602177e-19

Vdda vdda 0 {vdd}
* sequencer controls through a real edge (1 ns), 0 / vdd levels
Ven  ben 0 pwl(0 0 1u 0 1.001u {vdd})
Vrst rst 0 pwl(0 {vdd} 1.4u {vdd} 1.401u 0)
* VBL from the column DAC through the column line (10 kOhm, 1 pF)
Vbl  vbl_dac 0 0.55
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
* sensor: 100 fF, 5 nA leakage out of IN, 1 ns charge pulses out of IN (0.1 ns edges)
Cdet in 0 100f
Ileak in 0 5n
.param ie={1500*qe/1n} i1={1f/1n} i2={2f/1n} i4={4f/1n} i8={8f/1n}
Isig in 0 pwl(0 0 5u 0 5.0001u {ie} 5.001u {ie} 5.0011u 0
+ 7u 0 7.0001u {i1} 7.001u {i1} 7.0011u 0  9u 0 9.0001u {i2} 9.001u {i2} 9.0011u 0
+ 11u 0 11.0001u {i4} 11.001u {i4} 11.0011u 0  14u 0 14.0001u {i8} 14.001u {i8} 14.0011u 0)
Vinj inj 0 0
* load: the discriminator's input (~20 fF) plus a 5 fF wire estimate
Cload out 0 25f

.control
save v(out) @m.xcsa.xk2.msky130_fd_pr__pfet_01v8[id] @m.xcsa.xkm2.msky130_fd_pr__nfet_01v8[id]
tran 0.05n 17u 0 0.5n
* net feedback current into IN beyond the 5 nA it carries at rest (K2 sources, the mirror sinks)
let ik = @m.xcsa.xk2.msky130_fd_pr__pfet_01v8[id] - @m.xcsa.xkm2.msky130_fd_pr__nfet_01v8[id] - 5e-9
let dv = deriv(v(out))
meas tran vb0 find v(out) at=4.9u
meas tran vw find v(out) at=2.2u
let settle = (vw - vb0)*1e3
echo "baseline_v = $&vb0"
echo "settle_mv = $&settle"
* 1500 e
meas tran vbe find v(out) at=4.999u
meas tran pke max v(out) from=5u to=5.2u
let gaine = (pke - vbe)/1500*1e6
echo "gain_uv_per_e = $&gaine"
* 1 fC at 7 us: baseline, peak, returned charge before the peak, ToT above baseline + 12.8 mV
meas tran vb1 find v(out) at=6.999u
meas tran pk1 max v(out) from=7u to=8.9u
meas tran tpk1 when dv=0 fall=1 from=7.0005u to=8.9u
meas tran rq1 integ ik from=7u to=$&tpk1
let th1 = vb1 + 12.8e-3
meas tran ton1 when v(out)=$&th1 rise=1 from=7u to=8.9u
meas tran toff1 when v(out)=$&th1 fall=1 from=7u to=8.9u
let p1 = pk1 - vb1
let r1 = rq1/15e-15
let tot1 = (toff1 - ton1)*1e9
let pmv1 = p1*1e3
echo "peak1_mv = $&pmv1"
echo "tot1_ns = $&tot1"
* 2 fC at 9 us: baseline, peak, returned charge before the peak, ToT above baseline + 12.8 mV
meas tran vb2 find v(out) at=8.999u
meas tran pk2 max v(out) from=9u to=10.9u
meas tran tpk2 when dv=0 fall=1 from=9.0005u to=10.9u
meas tran rq2 integ ik from=9u to=$&tpk2
let th2 = vb2 + 12.8e-3
meas tran ton2 when v(out)=$&th2 rise=1 from=9u to=10.9u
meas tran toff2 when v(out)=$&th2 fall=1 from=9u to=10.9u
let p2 = pk2 - vb2
let r2 = rq2/15e-15
let tot2 = (toff2 - ton2)*1e9
let pmv2 = p2*1e3
echo "peak2_mv = $&pmv2"
echo "tot2_ns = $&tot2"
* 4 fC at 11 us: baseline, peak, returned charge before the peak, ToT above baseline + 12.8 mV
meas tran vb4 find v(out) at=10.999u
meas tran pk4 max v(out) from=11u to=12.9u
meas tran tpk4 when dv=0 fall=1 from=11.0005u to=12.9u
meas tran rq4 integ ik from=11u to=$&tpk4
let th4 = vb4 + 12.8e-3
meas tran ton4 when v(out)=$&th4 rise=1 from=11u to=12.9u
meas tran toff4 when v(out)=$&th4 fall=1 from=11u to=12.9u
let p4 = pk4 - vb4
let r4 = rq4/15e-15
let tot4 = (toff4 - ton4)*1e9
let pmv4 = p4*1e3
echo "peak4_mv = $&pmv4"
echo "tot4_ns = $&tot4"
* 8 fC at 14 us: baseline, peak, returned charge before the peak, ToT above baseline + 12.8 mV
meas tran vb8 find v(out) at=13.999u
meas tran pk8 max v(out) from=14u to=16.9u
meas tran tpk8 when dv=0 fall=1 from=14.0005u to=16.9u
meas tran rq8 integ ik from=14u to=$&tpk8
let th8 = vb8 + 12.8e-3
meas tran ton8 when v(out)=$&th8 rise=1 from=14u to=16.9u
meas tran toff8 when v(out)=$&th8 fall=1 from=14u to=16.9u
let p8 = pk8 - vb8
let r8 = rq8/15e-15
let tot8 = (toff8 - ton8)*1e9
let pmv8 = p8*1e3
echo "peak8_mv = $&pmv8"
echo "tot8_ns = $&tot8"
* 2 fC: 10-90% rise, slope at the 12.8 mV crossing
let t10 = vb2 + 0.1*p2
let t90 = vb2 + 0.9*p2
meas tran tr10 when v(out)=$&t10 rise=1 from=9u to=9.05u
meas tran tr90 when v(out)=$&t90 rise=1 from=9u to=9.05u
let rise = (tr90 - tr10)*1e9
meas tran slope find dv at=$&ton2
let slopem = slope*1e-6
let toa = (ton2 - 9u)*1e9
let tpkn = (tpk2 - 9u)*1e9
echo "rise_ns = $&rise"
echo "tpeak_ns = $&tpkn"
echo "slope_mv_per_ns = $&slopem"
echo "toa_ns = $&toa"
let g1 = p1/6241.5*1e6
echo "peak_gain_1fc_uv_per_e = $&g1"
let inl = 100*(tot4 - (tot1 + (tot8 - tot1)*3/7))/(tot8 - tot1)
let inl2 = 100*(tot2 - (tot1 + (tot8 - tot1)*1/7))/(tot8 - tot1)
echo "inl_pct = $&inl"
echo "inl2_pct = $&inl2"
let slope_tot = (tot8 - tot1)/7
echo "tot_ns_per_fc = $&slope_tot"
let comp = 100*(1 - (p8 + r8)/(8*(p1 + r1)))
let compraw = 100*(1 - p8/(8*p1))
let rmv1 = r1*1e3
let rmv8 = r8*1e3
echo "ret1_mv = $&rmv1"
echo "ret8_mv = $&rmv8"
echo "compression_pct = $&comp"
echo "compression_raw_pct = $&compraw"
.endc
.end
