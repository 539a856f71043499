# Lane at the crossed corners

The `lane` bench (blocks measured at the crossing, the model, training of 16 lanes in the logic, then
the whole transistor lane with PRBS7 and the aggressor at lane 0's trained codes) at the two
crossings of process, supply and temperature where it once stopped (design review R11): the locked
corner's process and passives, supply and temperature set by `signoff sim --at`.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold_lv | ss | 1.71 V | -40 °C | high |
| ff_hot_lv | ff | 1.71 V | 105 °C | low |

## Blocks at the crossing (the bench's block stage)

| crossing | slicer_clkq_10mv_ps | slicer_clkq_worst_ps | slicer_aperture_ps | slicer_offset_pad_e_mv | slicer_offset_pad_o_mv | slicer_kickback_mv | slicer_kick_other_diff_mv | clk250_delay_ps |
|---|---|---|---|---|---|---|---|---|
| ss_cold_lv | 171.0 | 234.4 | 27.00 | 0.500 | 0.000 | 12.02 | 1.58 | 455.2199 |
| ff_hot_lv | 122.9 | 195.1 | 9.00 | 0.000 | 0.500 | 15.87 | 1.79 | 309.3246 |

## Model, training and the whole lane

| crossing | model_eye_width_ui | dac_code | pi_code | prbs_bits | prbs_errors | eye_width_ui | demux_shift_hold_min_ps | model_eye_error_pct | bench_cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_lv | 0.837446 | 92 | 27 | 128 | 0 | 0.746693 | 93.8647 | 12.1541 | 969.6 |
| ff_hot_lv | 0.831947 | 71 | 3 | 136 | 0 | 0.771105 | 73.2783 | 7.89016 | 771.8 |

## Failures

- ss_cold_lv: none (ran to its end)
- ff_hot_lv: none (ran to its end)

Tree when recorded: commit 7cb2130, 0 files under spice/ and benches/ differing from it.
Written by `python3 benches/crossed_lane.py build/crossed-lane` from the runs of `make crossed-lane`, one run
folder a crossing (each run's figures in its spec/lane/*/command.log).
