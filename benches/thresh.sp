gempix thresh: threshold of one mismatch sample after its correction, on 1 ns hits and on a slow ramp
.include blocks/gempix_disc.spice
.include blocks/gempix_pixel.spice
.include blocks/gempix_seq_cosim.spice
.param t_en=0.3u t_enfall=1 ileak=5n t_step=0.5u n_bisect=8
.include benches/gempix_env.spice

* ---- HITS AND RAMP
* The control section places every pulse after READY: a 1000 e calibration pulse, the hits of the
* bisection, then the ramp of VBL. Each source starts idle (its delay 1 s).
VVBL vbl_s vbl_fast {vbl}
VFAST vbl_fast vbl_slow dc 0 pulse(0 0 1 1n 1n 1 2)
VSLOW vbl_slow 0 dc 0 pulse(0 0 1 1n 1n 1 2)
Ihit in 0 dc 0 pulse(0 0 1 0.1n 0.1n 0.9n 1)

.csparam vddc={vdd} t_stepc={t_step} n_bisectc={n_bisect}
.save v(dout) v(ready) v(xpix.csa_out) v(xpix.az) v(xpix.chk) v(xpix.xdisc.ref) v(xpix.xdisc.xcore.or) v(xpix.xdisc.xcore.og)
.option klu
.tran 1n 24u
.control
* bisection bounds (e) and count: 8 halvings leave a 2400 / 2^8 = 9.4 e bracket
let q_lo = 800
let q_hi = 3200
let n_bisect = $&n_bisectc
* hits t_step apart; DOUT counts for a hit within t_win of its start, and only a full rise (90%) fires
let t_step = $&t_stepc
let t_win = 300n
let t_lead = 0.3u
let q_cal = 1000
* ramp: a fast part to 60% of the hit threshold's peak in 0.5 us, then 2.2 mV/us up to 1.2 times that peak
let fast_share = 0.6
let slow_top = 1.2
let t_fast_part = 0.5u
let slow_rate = 2.2e3
let e_charge = 1.602176634e-19
let vdd = $&vddc
let vhalf = vdd / 2
let vfull = 0.9 * vdd

echo "vdd $&vdd" > thresh.args
echo "q_lo0 $&q_lo" >> thresh.args
echo "q_hi0 $&q_hi" >> thresh.args
echo "t_win $&t_win" >> thresh.args
echo "q_cal_e $&q_cal" >> thresh.args

* ---- WAKE-UP
* A sample whose READY has not risen by 8 us (two repeated corrections) is not measured.
stop when v(ready) gt $&vhalf
stop when time gt 8u
run
let rdy = v(ready)
let n_now = length(rdy) - 1
if rdy[n_now] gt vhalf
  let t_ready = time[n_now]

* ---- CALIBRATION
  let t_cal = t_ready + t_lead
  let amp = q_cal * e_charge / 1n
  alter @ihit[pulse] = [ 0 $&amp $&t_cal 0.1n 0.1n 0.9n 1 ]
  echo "t_cal $&t_cal" >> thresh.args
  let t_stop = t_cal + t_step - 50n
  delete all
  stop when time gt $&t_stop
  resume
  let before = (time gt t_cal - 20n) * (time lt t_cal)
  let cal_b = mean(before * v(xpix.csa_out)) / mean(before)
  let cal_p = vecmax((time gt t_cal) * (time lt t_cal + 100n) * v(xpix.csa_out))
  let gain = (cal_p - cal_b) / q_cal

* ---- BISECTION
* The post step takes the final bracket's middle as thr_hit_e.
  let k = 0
  while k lt n_bisect
    let q = (q_lo + q_hi) / 2
    let amp = q * e_charge / 1n
    let t_k = t_cal + (k + 1) * t_step
    let t_stop = t_k + t_step - 50n
    alter @ihit[pulse] = [ 0 $&amp $&t_k 0.1n 0.1n 0.9n 1 ]
    echo "hit $&t_k $&q" >> thresh.args
    delete all
    stop when time gt $&t_stop
    resume
    let fired = vecmax((time gt t_k) * (time lt t_k + t_win) * v(dout)) gt vfull
    if fired
      let q_hi = q
    else
      let q_lo = q
    end
    let k = k + 1
  end
  echo "q_lo $&q_lo" >> thresh.args
  echo "q_hi $&q_hi" >> thresh.args

* ---- RAMP
* The fast part must end well under the trip, or the trip reads high by the comparator's lag at its rate.
  let v_hit = gain * (q_lo + q_hi) / 2
  let dv_fast = fast_share * v_hit
  let dv_slow = (slow_top - fast_share) * v_hit
  let t_slow_part = dv_slow / slow_rate
  let t_ramp = t_cal + (n_bisect + 1) * t_step
  let t_fast = t_ramp + t_fast_part
  let t_ramp_end = t_fast + t_slow_part
  alter @vfast[pulse] = [ 0 $&dv_fast $&t_ramp $&t_fast_part 1n 1 2 ]
  alter @vslow[pulse] = [ 0 $&dv_slow $&t_fast $&t_slow_part 1n 1 2 ]
  echo "t_ramp $&t_ramp" >> thresh.args
  echo "t_ramp_end $&t_ramp_end" >> thresh.args
  delete all
  stop when time gt $&t_ramp when v(dout) gt $&vfull
  stop when time gt $&t_ramp_end
  resume
else
  echo "thresh: READY did not rise by 8 us"
end

set wr_singlescale
set wr_vecnames
option numdgt=12
let ready = v(ready)
let dout = v(dout)
let csa_out = v(xpix.csa_out)
let az = v(xpix.az)
let chk = v(xpix.chk)
let ref = v(xpix.xdisc.ref)
let pre_r = v(xpix.xdisc.xcore.or)
let pre_g = v(xpix.xdisc.xcore.og)
wrdata thresh.dat ready dout csa_out az chk ref pre_r pre_g
.endc
.end
