# Lane patterns at ss

Tree when recorded: commit aa8a11e, 6 files under spice/ differing from it.

Written by `python3 benches/lane.py record build/h-lane/lane-patterns` from the runs in that folder (`make
lane-patterns`): the `lane` bench at one corner with other PRBS7 start states (LANE_PRBS7_START) and
aggressor PRBS9 seeds (LANE_AGGRESSOR_SEED) than the bench's own (0x7F, 0x0AB), one run folder each.

| run | corner | PRBS7 start | aggressor seed | prbs_bits | prbs_errors | eye_width_ui | demux_shift_hold_min_ps | dac_code | pi_code | full_sim_cpu_s_per_ns | bench_cpu_s | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0x15-0x1C7 | ss | 0x15 | 0x1C7 | 128 | 0 | 0.796136 | 106.12 | 44 | 23 | 5.243 | 565.2 | none |
| 0x2A-0x0F1 | ss | 0x2A | 0x0F1 | 128 | 0 | 0.795448 | 105.985 | 44 | 23 | 5.217 | 562.7 | none |
| 0x41-0x155 | ss | 0x41 | 0x155 | - | - | - | - | 44 | 23 | - | - | lane.py: ngspice failed in /work/main/build/h-lane/lane-patterns/0x41-0x155/spec/lane/ss/full: doAnalyses: TRAN:  Timestep too small; time = 3.35002e-08, timestep = 1.25e-23: trouble with node "xl.xpad.xdns.a1" |
| 0x66-0x03A | ss | 0x66 | 0x03A | - | - | - | - | 44 | 23 | - | - | lane.py: ngspice failed in /work/main/build/h-lane/lane-patterns/0x66-0x03A/spec/lane/ss/full: doAnalyses: TRAN:  Timestep too small; time = 2.95005e-08, timestep = 1.25e-23: trouble with node "xl.xpad.xdns.a1" |
