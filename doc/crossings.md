# Crossings

Each block's shortest bench, run once outside CI at crossings of the specification's ranges that the four
locked corners do not cover (`make crossings`, corners in `tests/cases/crossings.toml`). The CSA's are
`stab` and `enc`, the drawn core's is `dcore` (4 mismatch samples, extracted), and the bias cell and the
whole macro are judged by `pixel`. We ran them on the design of commit 7d331b9 (VBL 0.45 V); the first five
`pixel` and `dcore` runs (ff_hot_lv, ff_cold) still had VTHH at 0.866 V instead of 0.861 V.

| crossing | process, supply, temperature, passives | enc (e) | phase margin (deg) | pixel pulses | wake-up (us) | p_active (uW) | core thr_mv sigma (mV) |
|---|---|---|---|---|---|---|---|
| ff_hot_lv | ff, 1.7 V, 70 C, low | 179.0 | 83.2 | 1 | 3.19 | 77.2 | 0.52 |
| ff_cold | ff, 1.9 V, -20 C, low | 152.7 | 81.8 | 1 | 3.19 | 89.6 | 0.29 |
| sf_lv | sf, 1.7 V, 27 C, typical | 175.2 | 80.4 | 1 | 3.19 | 75.2 | 0.27 |
| fs_lv | fs, 1.7 V, 27 C, typical | 174.6 | 80.5 | 1 | 3.19 | 76.0 | 0.35 |
| ss_cold_rclow | ss, 1.7 V, -20 C, low | 152.2 | 79.9 | 1 | 3.19 | 72.4 | 0.44 |
| ff_hot_rchigh | ff, 1.9 V, 70 C, high | 198.1 | 81.1 | **0** | 3.19 | 87.4 | **2 of 4 samples never trip** |

The phase margin is the lowest over the two detector capacitances (0 and 100 fF) and the states WAIT, its
window, AZ and READY. Both columns come from `signoff sim` of `stab` and `enc` at each crossing once the two
benches loaded OUT with gempix_disc (third review, G7), on the design with the window of D34; the other
columns are from the earlier runs.

## Failure at ff_hot_rchigh

With fast transistors and high-resistance poly the preamplifier stops working. A hand probe of `dcore`
sample 1 just before CHK reads the outputs OG and OR at 1.00 V, the cascodes' sources DG at 1.05 V and the
common source TS at 1.10 V. The ~12 uA tail (fast) through the 100 kOhm loads (high corner) lifts the
outputs into the cascodes, which leave saturation, and the gain collapses. So the 2 fC hit in `pixel` gives no
pulse and two of four core samples never trip.

The loads of D28's third attempt (52 kOhm at the same tail) mend it. At this crossing `pixel` (with the
RTL sequencer in d_cosim) then gives one pulse, and `dcore` trips in all 4 samples with a spread of
0.394 mV. The other five crossings and `stab` and `enc` here were not run again on that design.
