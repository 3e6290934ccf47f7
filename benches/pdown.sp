gempix pdown: power-down current from VDDA and the IREF column source, and the hold of the reference
.include blocks/gempix_disc.spice
.include blocks/gempix_pixel.spice
.include blocks/gempix_seq_cosim.spice
.param t_off=12u
.param t_en=1u t_enfall={t_off} ileak=5n
.include benches/gempix_env.spice
VVBL vbl_s 0 {vbl}

.csparam t_offc={t_off} vddc={vdd}
.option klu
.tran 1n {t_off+5u}
.control
* every MOS gate net of the four cells, read 5 us after EN falls (scripts/gempix_meas.py pdown, which checks
* this list against the run's netlist)
.include benches/pdown_gates.spice
save v(ready) i(vdda) i(virefsup) v(xpix.xdisc.ref) v(xpix.xdisc.xcore.a) v(xpix.xdisc.xcore.b)
foreach g $gates
  save v($g)
end
run

* ---- DROOP
* from 2 to 7 us after READY, once the threshold step has settled; V/s is mV/ms
meas tran t_ready when v(ready)=0.9 rise=1
let tr1 = t_ready + 2u
let tr2 = t_ready + 7u
if tr2 gt t_offc
  echo "pdown: READY rose too late for the droop window"
  quit 1
end
meas tran ref1 find v(xpix.xdisc.ref) at=tr1
meas tran ref2 find v(xpix.xdisc.ref) at=tr2
meas tran a1 find v(xpix.xdisc.xcore.a) at=tr1
meas tran a2 find v(xpix.xdisc.xcore.a) at=tr2
meas tran b1 find v(xpix.xdisc.xcore.b) at=tr1
meas tran b2 find v(xpix.xdisc.xcore.b) at=tr2
let droop_mv_per_ms = (ref2 - ref1) / 5e-6
let droop_a_mv_per_ms = (a2 - a1) / 5e-6
let droop_b_mv_per_ms = (b2 - b1) / 5e-6

* ---- POWER-DOWN CURRENT
* 4 to 5 us after EN falls, VDDA and the IREF column source together
let itot = -(i(vdda) + i(virefsup))
let w1 = t_offc + 4u
let w2 = t_offc + 5u
meas tran iavg avg itot from=w1 to=w2
let ipd_na = iavg * 1e9
let t_ready_us = t_ready * 1e6
print ipd_na droop_mv_per_ms droop_a_mv_per_ms droop_b_mv_per_ms t_ready_us

* ---- GATES IN OFF
* a net that cannot be read leaves its value empty, and the post step fails
let last = length(time) - 1
let t_check = time[last]
option numdgt=12
echo "vdd $&vddc" > pdown.args
echo "t_enfall $&t_offc" >> pdown.args
echo "t_check $&t_check" >> pdown.args
echo "gates" > pdown_gates.txt
foreach g $gates
  unlet gate_v
  let gate_v = v($g)[last]
  echo "$g $&gate_v" >> pdown_gates.txt
end
.endc
.end
