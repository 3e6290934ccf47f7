gempix dcore: trip level of the discriminator core after one correction, with its own drivers
.include blocks/gempix_disc.spice
.include blocks/gempix_disc_ctl.spice
.include blocks/gempix_bias.spice
.param vb=0.45
.include benches/gempix_dacs.spice
VVBL vbl_s 0 {vbl}

* ---- sequence (40 MHz: 12.5 ns half clocks)
.param tr=0.2n t_on=0.1u t_az=1.7u t_azf=2.5u t_aif=2.5125u t_chr=2.525u t_chf=3.025u t_thr=3.0375u
.param t_rdy=3.2375u t_r0=3.4u t_r1=3.6u dv0=9m slope=2e3 t_end=10u

* ---- controls through kit buffers on VDDD
VCBE cbe 0 pwl(0 0 {t_on} 0 {t_on+tr} {vddd})
VCAZ caz 0 pwl(0 0 {t_az} 0 {t_az+tr} {vddd} {t_azf} {vddd} {t_azf+tr} 0)
VCAI cai 0 pwl(0 0 {t_az} 0 {t_az+tr} {vddd} {t_aif} {vddd} {t_aif+tr} 0)
VCCK cck 0 pwl(0 0 {t_chr} 0 {t_chr+tr} {vddd} {t_chf} {vddd} {t_chf+tr} 0)
VCTH cth 0 pwl(0 0 {t_thr} 0 {t_thr+tr} {vddd})
VCRD crd 0 pwl(0 0 {t_rdy} 0 {t_rdy+tr} {vddd})
XBBE cbe 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
XBAZ caz 0 0 vddd vddd az sky130_fd_sc_hd__buf_2
XBAI cai 0 0 vddd vddd azi sky130_fd_sc_hd__buf_2
XBCK cck 0 0 vddd vddd chk sky130_fd_sc_hd__buf_2
XBTH cth 0 0 vddd vddd thr sky130_fd_sc_hd__buf_2
XBRD crd 0 0 vddd vddd ready sky130_fd_sc_hd__buf_2

* ---- INP: csa_out stand-in
* after READY +9 mV in 0.2 us, then 2 mV/us, which reads ~0.1 mV high by the block's lag in every sample
VIN inp_s 0 pwl(0 0 0.4u 0 0.5u {vb} {t_r0} {vb} {t_r1} {vb+dv0} {t_end} {vb+dv0+slope*(t_end-t_r1)})
RIN inp_s inp 10k
CIN inp 0 20f

* ---- the bias cell and the discriminator (core and control leaf)
xbias iref bias_en vbp vcp vbn vcn vbk vdda 0 gempix_bias
xdisc inp dout dchk az azi chk thr ready vthl vthh bias_en vbp vbn vcp vcn vdda 0 gempix_disc

* ---- loads: DOUT on a kit flip-flop's clock pin and 20 fF, DCHK on the sequencer's kit buffer
xffdout dout 0 0 0 vddd vddd ffq sky130_fd_sc_hd__dfxtp_1
Cw_dout dout 0 20f
xbufdchk dchk 0 0 vddd vddd dchkq sky130_fd_sc_hd__buf_1

.csparam t_azfc={t_azf} t_chrc={t_chr} t_r0c={t_r0} vstopc={0.5*vdd}
.save v(inp) v(dchk) v(dout) v(xdisc.ref)
* The switches inject ~1 fC, far below the default chgtol of 10 fC, at which REF lost up to 0.35 mV.
* Steps across Y's sub-ns fall once set the hit watch's latch (design failures, D31), so they are held to 1 ns.
.option chgtol=1e-16
.tran 5n {t_end} 0 1n
.control
stop when time gt $&t_r0c when v(dchk) gt $&vstopc
run
let vh = $&vstopc
meas tran v_base find v(inp) at=$&t_azfc
meas tran ref_held find v(xdisc.ref) at=$&t_chrc
meas tran v_trip find v(inp) when v(dchk)=vh rise=1 td=$&t_r0c
let thr_mv = (v_trip - v_base)*1000
let ref_mv = (ref_held - v_base)*1000
echo "thr_mv = $&thr_mv"
echo "ref_mv = $&ref_mv"
.endc
.end
