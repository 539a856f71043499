# Review table

The findings of the plan's design review (F1–F12, in "Design review of the architecture") and of the
second review of the plan (cases 1–5), each with the test or run that would show it and its state now.
"State" says what exists in this tree and was run; where a part is not built, the rule it must follow is
written here and the item stands in `signoff/pending`.

## First review (F1–F12)

| # | Finding | Test or run that shows it | State now |
|---|---|---|---|
| F1 | Ring common mode undefined | `model` and `lane` print `ring_cm_v` and the ring swing at every corner; later the pi rows at ss and ff | pi_ring's loads hold the CM at vdd - 0.31 V: `lane` run at tt/ss/ff printed 1.48/1.42/1.54 V; swing 0.42/0.27/0.52 V pp, ss under the 0.35 V floor (pending `ring_swing_ss`); pi rows pending |
| F2 | Ring current 6 mA impossible | `model` prints swing; `energy` row | 0.2 mA a buffer (pi_ring's header); least pair Vds in the lane 0.69-0.75 V, tail Vds 0.57-0.64 V at the three corners; energy 6.85 pJ/bit at tt (`lane` run) |
| F3 | κ counted only the tap's capacitance | `pi_dnl_pvt`, `pi_inl_pvt` at ss; nominal-ring DNL | r·C_node sized in pi_ring's header; the pi rows wait for the pi bench (pending) |
| F4 | Sigma-ratio floor ≈ 0.53–0.55 | goal `ring_sigma_ratio` over 30 seeds | buffer input pairs sized for matching (pi_ring's header); goal pending (no pi bench yet) |
| F5 | Mux offset breaks DNL over 30 seeds | `pi_dnl`, `pi_monotonic` (30 seeds) | pi_mux has a pass-gate first level into one shared pair; rows pending |
| F6 | Even demux loaded on its own shift edge | `lane` PRBS at ss and ff; demux bench capture margins | demux E loads on clk4b, O on clk4 (spice/lane.spice); `lane` at tt/ss/ff: 0 errors in 128 bits at each, and prints its demux margins (least load-to-next-shift 131 ps, O at ss); `b_demux` prints the flops' own margins. The `model` bench does not run the data path, so it prints no demux margins |
| F7 | Retime edge chosen from the code alone | `logic` bench with a random ÷4 start state a lane; `latency` | not built (logic issue); see case 1 below for the rule |
| F8 | DLL declares lock at a rail | `logic` case: DLL pinned low and high | not built (logic issue) |
| F9 | Pass map repeats every 32 codes | `logic` compares codes modulo 32 | the lane bench picks its PI code in 0..31 (lowest of the two); logic not built |
| F10 | `pi` bench and CI over budget | CI prints each bench's CPU time | `make test` prints signoff's wall time and each bench's CPU time (`bench_cpu_s` of benches/lane.py); the lane bench is over its budget (pending `lane_bench_cpu`); pi bench not built |
| F11 | Timing budget; model margin undefined | `lane` prints both margins by one definition | not built (model issue) |
| F12 | DLL range with successive approximation | `model` prints delay against code at each corner; `train_time` at ss and ff | `model` and `lane` print the delay at every 16th code and 127: code 0 at ss 366 ps (< 425), code 127 at ff 592 ps (> 575), monotonic at the codes run; `b_dline` runs every 4th code; training not built |

## Second review (cases 1–5)

Each case was read against the plan and, where a part exists, against this tree.

1. **Capture edge cannot be told from one bit (held).** clk250_lane has a 4 ns period and the common
   250 MHz clock's two edges are 2 ns apart, so sampling clk250_lane on both edges gives complementary
   bits: whether the rising edge falls 0.1 ns or 1.9 ns after clk4 rises, the reading is the same, yet
   the safe edge differs. Rule for the retime stage (not built): sample clk250_lane with a clock a quarter
   period (1 ns) from the capture edges, corrected for the demux load delay, choose the edge from that
   sample, and choose again after the trained code is loaded. Pending as `review2_case1_capture_edge`.
2. **PRBS7 passes at every bit-slip (held).** A shifted PRBS7 is PRBS7, so a self-seeding checker can't
   align words. Rule for train_seq and prbs7_chk (not built): the far end sends a defined word marker
   during alignment, long enough to put all lanes on one word, and the logic bench compares delivered
   payload words with those sent. Pending as `review2_case2_word_marker`.
3. **A lane stuck at 0 trains (held).** Seven zeros seed the checker into predicting zeros for ever.
   Rule for prbs7_chk (not built): an all-zero 16-bit word counts as an error while checking PRBS7,
   and the logic bench has a stuck-at-0 lane that must end in the no-passing-code failure. Pending as
   `review2_case3_stuck_lane`.
4. **One DLL controller for 16 lanes (held).** In this tree a lane is one data bit with its whole clock
   path (spice/lane.spice: its own delay line, phase detector, DAC and ring). Rule for rx_top (not built):
   one dll_ctrl, `late` input, DAC code and lock status per lane, all locked before deskew, and the logic
   bench models each lane's DLL apart. Pending as `review2_case4_dll_per_lane`.
5. **The stated even/odd order is reversed (held, fixed in the lane).** With each demux shifting on its
   own clock and taking the decision one clock earlier, clk4 loads the odd decisions 2m-9..2m-3 and clk4b
   (one UI later) the even decisions 2m-8..2m-2: the group in time order is o0 e0 o1 e1 o2 e2 o3 e3.
   spice/lane.spice now writes that order down (q0 = o0 ... q7 = e3), and the `lane` bench rebuilds the
   bit stream in that order before comparing it with the PRBS7 sent, at every corner: 0 errors in 128
   bits at tt, ss and ff on transistors. On the behavioural lane at tt the same record read in the plan's
   order (e0 o0 e1 o1 ...) gave at least 33 errors in 136 bits at every bit offset, and 0 in this order. Replaying the
   lane's recorded outputs into the RTL checker waits for the RTL: pending as `review2_case5_rtl_replay`.
