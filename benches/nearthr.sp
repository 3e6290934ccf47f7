gempix nearthr: hits just above the threshold fire once (second review, F1), and ToA against charge
.include blocks/gempix_disc.spice
.include blocks/gempix_pixel.spice
.include blocks/gempix_seq_cosim.spice
.param t_en=1u t_enfall=1 ileak=5n
.param t_first=5u t_step=0.5u t_probe=1u
.include benches/gempix_env.spice
VVBL vbl_s 0 {vbl}
* hits: 1 ns (100 ps edges) out of IN; the control section sets each one's time and charge
Ihit in 0 dc 0 pulse(0 0 1 0.1n 0.1n 0.9n 1)

.csparam vddc={vdd} t_enc={t_en} t_firstc={t_first} t_stepc={t_step} t_probec={t_probe}
.save v(dout) v(ready) v(xpix.csa_out) v(xpix.vbn)
.tran 1n 20u
.control
* bisection bounds (e) and count: the bracket ends 2400 / 2^8 = 9.4 e wide
let q_lo = 800
let q_hi = 3200
let n_bisect = 8
* DOUT counts for a hit within t_win of its start, and only a full rise (90%) fires
let t_win = 300n
let e_charge = 1.602176634e-19
let q_fc = 1f / e_charge
let vfull = 0.9 * $&vddc
let t_step = $&t_stepc
let t_probe = $&t_probec

* probes: charge = p_bound * firing bound + p_fixed (e); a tag that starts with a digit must be quoted, or
* ngspice reads it as a number
set tags = ( near thr105 thr11 thr13 thr15 thr2 "1fc" "2fc" "4fc" "8fc" )
compose p_bound values 1 1.05 1.1 1.3 1.5 2 0 0 0 0
compose p_fixed values 0 0 0 0 0 0 1 2 4 8
let p_fixed = p_fixed * q_fc
let p_fixed[0] = 30

echo "vdd $&vddc" > nearthr.args
echo "t_en $&t_enc" >> nearthr.args
echo "t_win $&t_win" >> nearthr.args
echo "q_lo0 $&q_lo" >> nearthr.args
echo "q_hi0 $&q_hi" >> nearthr.args

* ---- BISECTION
* The run stops before each hit, reads whether DOUT fired for the last one and sets the next.
let k = 0
while k lt n_bisect
  let q = (q_lo + q_hi) / 2
  let amp = q * e_charge / 1n
  let t_k = $&t_firstc + k * t_step
  let t_stop = t_k + t_step - 50n
  alter @ihit[pulse] = [ 0 $&amp $&t_k 0.1n 0.1n 0.9n 1 ]
  echo "hit $&t_k $&q" >> nearthr.args
  delete all
  stop when time gt $&t_stop
  if k eq 0
    run
  else
    resume
  end
  let fired = vecmax((time gt t_k) * (time lt t_k + t_win) * v(dout)) gt vfull
  if fired
    let q_hi = q
  else
    let q_lo = q
  end
  let k = k + 1
end
echo "q_lo $&q_lo" >> nearthr.args
echo "q_hi $&q_hi" >> nearthr.args

* ---- PROBES
* near, thr13 and thr2 must give one DOUT pulse each
let j = 0
let t_k = t_k + t_step
foreach tag $tags
  let q = p_bound[j] * q_hi + p_fixed[j]
  let amp = q * e_charge / 1n
  let t_stop = t_k + t_probe - 50n
  alter @ihit[pulse] = [ 0 $&amp $&t_k 0.1n 0.1n 0.9n 1 ]
  echo "probe $tag $&t_k $&q" >> nearthr.args
  delete all
  stop when time gt $&t_stop
  resume
  let t_k = t_k + t_probe
  let j = j + 1
end

set wr_singlescale
set wr_vecnames
option numdgt=12
let ready = v(ready)
let dout = v(dout)
let csa_out = v(xpix.csa_out)
let vbn = v(xpix.vbn)
wrdata nearthr.dat ready dout csa_out vbn
.endc
.end
