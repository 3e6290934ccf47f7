gempix nearthr: hits just above the threshold fire once (second review, F1)
* One wake-up from a settled OFF state with 5 nA of leakage, then sensor pulses 1 us apart. The first
* n_bisect find the threshold by bisection on their charge: the run stops before each pulse, reads whether
* DOUT rose for the last one and sets the next amplitude. Three hits follow: the bisection's firing bound
* plus q_above, 1.3 times it and 2 times it. Each hit must give one DOUT pulse.
* Prints (post step, scripts/gempix_meas.py): thr_bisect_e, pulses_near, pulses_x13, pulses_x2,
* hits_one_pulse, retriggers, kick_csa_fall_mv, kick_csa_rise_mv, kick_vbn_mv.
.include blocks/gempix_disc.spice
.include blocks/gempix_pixel.spice
.include blocks/gempix_seq_cosim.spice
.param t_en=1u t_enfall=1 ileak=5n
.param t_first=5u t_step=1u
.include benches/gempix_env.spice
VVBL vbl_s 0 {vbl}
* hits: 1 ns (100 ps edges) out of IN every t_step; the control section sets each amplitude
Ihit in 0 pulse(0 0 {t_first} 0.1n 0.1n 0.9n {t_step})

.csparam vddc={vdd} t_enc={t_en} t_firstc={t_first} t_stepc={t_step}
.save v(dout) v(ready) v(xpix.csa_out) v(xpix.vbn)
.tran 1n 16u
.control
* bisection bounds and steps (e), the margin of the first probe above the bound
let q_lo = 600
let q_hi = 3400
let n_bisect = 8
let q_above = 30
let e_charge = 1.602176634e-19
let n_hits = n_bisect + 3
let vhalf = $&vddc / 2

echo "vdd $&vddc" > nearthr.args
echo "t_en $&t_enc" >> nearthr.args
echo "n_bisect $&n_bisect" >> nearthr.args

let k = 0
while k lt n_hits
  if k lt n_bisect
    let q = (q_lo + q_hi) / 2
  else
    if k eq n_bisect
      let q = q_hi + q_above
    end
    if k eq n_bisect + 1
      let q = 1.3 * q_hi
    end
    if k eq n_bisect + 2
      let q = 2 * q_hi
    end
  end
  let amp = q * e_charge / 1n
  let t_k = $&t_firstc + k * $&t_stepc
  let t_stop = t_k + $&t_stepc - 50n
  alter @ihit[pulse] = [ 0 $&amp $&t_firstc 0.1n 0.1n 0.9n $&t_stepc ]
  echo "hit $&t_k $&q" >> nearthr.args
  delete all
  stop when time gt $&t_stop
  if k eq 0
    run
  else
    resume
  end
  if k lt n_bisect
    let fired = vecmax((time gt t_k) * v(dout)) gt vhalf
    if fired
      let q_hi = q
    else
      let q_lo = q
    end
  end
  let k = k + 1
end

set wr_singlescale
set wr_vecnames
option numdgt=12
let ready = v(ready)
let dout = v(dout)
let csa_out = v(xpix.csa_out)
let vbn = v(xpix.vbn)
wrdata nearthr.dat ready dout csa_out vbn
echo "q_lo $&q_lo" >> nearthr.args
echo "q_hi $&q_hi" >> nearthr.args
.endc
.end
