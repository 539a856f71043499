Design review
=============

Before design work, each plan and each change of the architecture is reviewed by reviewers who had
no part in it. They work concrete cases through it and report only faults that they can show, each
with its failing case, and the plan is then fixed. F marks the review of the architecture, Case the
second review of the plan, L the review of the first lane, S the review of the next three issues,
R the review of the built specification, D the review of the plan's changes, M the review of
the modes (after pair mode and lane repair landed) and I a fault reported later as an issue. "CI" is the CI run
of commit 2b78f87; "CI-15" is the CI run of commit 8ebbeef (exit 0, ``SIGNOFF PASS lane``; the design of
commit 626adc6, whose CI run stopped at ss in the crossing-shift deck, with that deck fixed), "next issue" is the issue "Offsets out of the ring, the slicer balanced, the
model a bound, and the clock path's headroom", and "pair mode" is the later work of the
specification ("Later work: two bits on one clock path, and lane repair").

Severity is one of four words: row (in the failing case a row of the specification is missed, left unjudged or met on false evidence), product (a fault of the IP that no row sees), bench (a fault of a bench, the model, a budget or CI's time) and style (reading only).

.. list-table::
   :header-rows: 1
   :widths: 14 30 7 27 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - F1 Ring common mode undefined
     - A closed resistor ring driven by tail-biased transconductors has no DC path. Its common mode
       runs to a rail and the mux pairs cut off.
     - row
     - Buffer loads with low common-mode and high differential resistance hold the ring's common
       mode where ``pi_mux`` needs it.
     - ``lane`` prints ``ring_cm_v``: 1.49 / 1.42 / 1.56 V at tt / ss / ff (CI). The pi rows at ss
       and ff are met (CI). Ring swing: pending ``ring_swing``.
   * - F2 Ring current of 6 mA impossible
     - The ring's differential impedance is about 1–2 kΩ, so 1.5 mA a buffer asks for 4–6 V pp and
       the outputs fall into triode.
     - row
     - 0.2 mA a buffer for 0.35–0.6 V pp, outputs in saturation.
     - Least pair Vds 0.71 / 0.73 / 0.70 V and tail Vds 0.61 / 0.56 / 0.66 V at tt / ss / ff (CI
       run of commit c2dc5a8). Row ``energy`` 7.13 pJ/bit at tt (CI).
   * - F3 κ counted only the tap's capacitance
     - All 64 nodes carry mux, poly and wiring capacitance. With r = 300–600 Ω and 10 fF a node the
       DNL is 0.7–1.3 LSB and the INL up to 3 LSB without mismatch.
     - row
     - κ_seg ≤ 0.5 at ss with every node's capacitance, which sets a unit of about 100 Ω. The ring
       is drawn and its extraction simulated.
     - ``ring_dnl`` 0.354 / 0.379 / 0.343 LSB (ring configuration, CI). ``pi_dnl_pvt`` 0.350 /
       0.570 / 0.299 LSB and ``pi_inl_pvt`` 0.669 / 0.836 / 0.515 LSB (``pi``, CI).
   * - F4 Sigma-ratio floor of 0.53–0.55
     - True and complement taps share a stage's error, and half of it maps to the counter-rotating
       mode, which the ring passes. Buffer mismatch of 0.35 of a stage's σ gives about 0.63.
     - row
     - Buffer phase mismatch ≤ 0.25 of a stage's σ and output resistance ≥ 20 times the ring's.
       The goal is still missed for another cause, the delay line's duty error under mismatch
       (Design failures, "Interpolator"). R5 carries the next fix.
     - Goal ``ring_sigma_ratio`` over 30 seeds (``pi``): 0.511 with ``tap_dcb`` (CI-15, row R5).
       ``pi`` prints the model's floor for the drawn ring; pending ``dline_duty_mismatch``.
   * - F5 Mux offset breaks DNL over 30 seeds
     - Input pairs small enough for 8 fF a node have about 6–7 mV σ offset, 4–6 ps a code. The
       worst of 64 codes and 30 seeds reaches 1.2–1.8 LSB, some codes non-monotonic.
     - row
     - An offset-free pass-gate first level into one shared pair.
     - ``pi_dnl`` 0.603 LSB and ``pi_monotonic`` in all 30 seeds (``pi``, CI). The fault
       ``mux_row_swap`` is caught by ``pi_dnl_pvt`` (CI), and since by the short DC bench's
       ``pi_mux_select``, which it now reruns (design runs).
   * - F6 Even demux loaded on its own shift edge
     - Demux E shifts at ck plus the latch delay and loads on clk4, 100–200 ps later. The race flips
       with the corner and swaps the bits of each pair, which a bit-slip cannot undo.
     - row
     - ``clk_div`` makes clk4b (clk4 retimed on ckb). E loads on clk4b and O on clk4, each shifting
       on its own slicer edge, and the lane's netlist states the order.
     - ``lane``: 0 errors in 136 / 128 / 136 bits, least shift hold 80.5 / 106.2 / 61.8 ps at
       tt / ss / ff (CI).
   * - F7 Retime edge chosen from the code alone
     - ``clk250_lane`` sits at code × LSB plus the path delay plus k × 1 ns. The divider's start
       state k is not in the code, so for the wrong k the capture edge lands on the data transition.
     - row
     - ``retime_2to1`` samples ``clk250_lane`` on ``clk250q`` and chooses the capture edge from that
       sample after every code load.
     - ``logic`` with a random start state and clock delay a lane and the check
       ``judged_after_edge``, on three lane draws: 0 failures in 270 checks (CI). ``latency`` over 64 codes, 4 start
       states and 16 word offsets (CI).
   * - F8 DLL declares lock at a rail
     - With the range short at a corner the detector never changes sign. The code pins at 0 or 127,
       "8 updates within ±1" is met, and lock is declared 75 ps off.
     - product
     - ``dll_ctrl`` locks only with both detector signs seen and the code at neither rail. 16
       updates pinned at a rail before the first lock end in a range failure.
     - ``logic`` cases ``pinlow`` and ``pinhigh`` (CI). The fault ``dac_span_decimal`` ends every
       corner's training in the range failure, ``train_time`` 8192 (CI).
   * - F9 Pass map repeats every 32 codes
     - Codes c and c + 32 sample the same instants with the slicers swapped, so two windows are
       equal. The model's centre and the logic's choice differ by 32 for half the lanes.
     - bench
     - ``deskew`` folds the map modulo 32 and takes the largest circular window, ties to the lowest
       start.
     - ``logic`` compares the trained codes with the model's centres modulo 32, with a lane whose
       window straddles 31/0 and one with two equal windows (CI).
   * - F10 ``pi`` bench and CI over budget
     - Lock at the real cadence plus 64 codes is about 550 ns, about 9 CPU-min a run. 33 runs alone
       exceed CI's 240 CPU-min.
     - bench
     - The DAC is preset from the delay-against-code curve, the walk to the dither pair follows the
       detector, and all 64 codes are stepped, odd codes held 2T + LSB and even codes 3T + LSB, each
       change placed so that every code's ck rise is read at one time after it.
     - CI prints each bench's CPU time (README, "CI budget"): ``pi`` 184.5 CPU-min for 33 runs,
       286.6 CPU-min in all (CI). In the 8-core run of commit 81a84a2 ``pi`` 63.9 CPU-min, 167.8 and
       1589 s in all (M11); pending ``lane_bench_cpu``.
   * - F11 Timing budget did not add up, model margin undefined
     - The PI term fit only an INL of 1.1 LSB, and the duty error used the DLL's term alone. A
       noiseless lane cannot hold the model's jitter and offset terms, so ``model_margin`` fails by
       construction.
     - row
     - PI term 31 ps, DLL and duty 15 ps. The margin is defined without noise and alike in the model
       and the lane (ck edge to the nearer eye edge at vref, less the aperture).
     - ``model_margin`` 14.6 / 12.4 / 6.0 % at tt / ss / ff (``lane``, CI). The offset and jitter
       terms are allocations: pending ``model_offset_sigma_allocated`` and
       ``model_jitter_allocated``.
   * - F12 DLL range with successive approximation (watch)
     - Successive approximation needs a monotonic detector over the whole range, so the top code's
       delay must lie between 575 and 850 ps at ss and ff. MOS-triode loads miss that ratio.
     - product
     - Walk-up acquisition from code 0 (F8). The range rule applies at code 0 (ss) and code 127
       (ff).
     - ``model`` prints the delay against code: 390 ps at code 0 at ss, 578 ps at code 127 at ff
       (CI). ``train_time`` 2983 word clocks at tt, ss and ff, the largest of three lane draws (CI). The crossed corners
       keep the range ("Crossed corners").
   * - Case 1 Capture edge cannot be told from one bit
     - A lane's group clock has a phase set by the PI code and by its divider's start state, which
       the code does not tell.
     - row
     - The ``clk250q`` sample of F7. The edge is chosen again after every code load, before the
       code's checked words (``deskew``'s ``pick``).
     - ``logic``, case ``normal``, with a random start state and clock delay a lane, and the check
       ``judged_after_edge`` (CI).
   * - Case 2 PRBS7 passes at every bit-slip
     - A shifted PRBS7 is PRBS7, so the checker cannot find the word boundary.
     - product
     - The far end sends the word marker 16'hFF00 once every 64 words. PRBS7 has at most six zeros
       in a row, so no payload window matches it, and ``train_seq`` aligns every lane on it.
     - ``logic`` puts the marker at every offset 0..15 and compares the delivered words with those
       sent. A lane without a marker ends in the alignment time-out (CI).
   * - Case 3 A lane stuck at 0 trains
     - All zeros satisfy the PRBS7 recurrence, so a stuck lane passes every code.
     - product
     - ``prbs7_chk`` counts an all-zero word as an error.
     - ``logic``, case ``nocode``. The fault ``chk_zero_blind`` is caught, ``logic_failures`` 1
       (CI).
   * - Case 4 One DLL controller for 16 lanes
     - Each lane has its own delay line and phase detector, and one code cannot lock sixteen lines.
     - product
     - One ``dll_ctrl`` a lane, each with its own ``late``, DAC code and lock. ``train_seq`` starts
       deskew once all are locked.
     - ``logic``: the stand-in gives each lane its own detector table, and the pinned cases pin one
       lane alone (CI).
   * - Case 5 The stated even/odd order is reversed
     - With the order reversed the two bits of every pair are swapped.
     - row
     - The lane's netlist delivers q0 = o0 ... q7 = e3, and the lane bench and ``retime_2to1`` use
       that order.
     - ``lane``: 0 errors at tt, ss and ff (CI). ``logic``, case ``replay``, of the transistor
       lane's recorded tt groups: 0 errors, and 8 with each pair swapped (a design run).
   * - L1 No junction capacitance in 9 of 12 blocks
     - The kit's MOS defaults are ad = as = pd = ps = 0. An off nfet drain reads 3.1 fF without
       them and 4.3 fF with them, so clk->q, margins, the eye and the energy were optimistic.
     - row
     - Every MOS device carries the areas and perimeters of its fingers.
     - ``tests/test_devices.py``. The lane after the change: eye 0.833 / 0.794 / 0.879 UI at
       tt / ss / ff, 7.13 pJ/bit at tt (CI). What moved: Design failures, "Data path".
   * - L2 ``m=N`` devices carry one unit's mismatch
     - The kit divides the Vth mismatch by sqrt(l·w·mult), with mult = 1 unless written, so an
       ``m=4`` tail had twice its σ (4.15 % against 1.93 %).
     - row
     - ``mult=N`` beside every ``m=N``.
     - ``tests/test_devices.py``. ``pi`` over 30 seeds (CI).
   * - L3 The lane deck is pattern-fragile
     - With another PRBS7 start state at ss, ngspice stopped ("timestep too small") 0.3 ps before a
       bit boundary at 38.5 ns.
     - row
     - Two causes fixed: the far-end driver had no junction geometry, and the kit's n+/pwell diode
       in ``rx_pad`` has a charge step at 0.1 V forward (Design failures, "Lane benches" and "Data
       path"). The bench takes the start state and the aggressor seed as parameters.
     - ``make lane-patterns``: four patterns at ss, 0 errors in 128 bits each, eye 0.794–0.797 UI
       ("Lane patterns at ss", commit c2dc5a8).
   * - L4 Bench cost 5× over
     - ``lane`` took 31–41 CPU-min a corner against 6, and CI 36–40 min with a third of the
       benches. The whole-lane deck ran its transient twice.
     - bench
     - Measures inside ``.control`` (a deck that runs twice fails the bench), far ends only where
       used, a pulse-response eye and KLU. Still over: pending ``lane_bench_cpu``.
     - CI prints each bench's CPU and wall time (README, "CI budget").
   * - L5 Clock-path swing under its floor at ss
     - The ring swung 0.27 V pp (floor 0.35) and the delay cell 0.267 V (floor 0.3) at ss. The tail
       current was 30 % high at ff, because the resistor reference follows the corner.
     - product
     - A replica bias (``bias_gen``) holds the CML swing over the corners. Ring swing at ss: pending
       ``ring_swing_ss``.
     - ``model`` prints the swings: delay-cell output 0.76 / 0.66 / 0.84 V pp differential at
       tt / ss / ff (CI).
   * - L6 DAC step too coarse
     - 4.4–4.9 ps of line delay a code against 4 ps. The DLL dithers one code and eats the 7 ps
       residual.
     - product
     - A narrower DAC span (Design failures, "Clock path and DLL"). Away from the lock and at the
       crossed corners: pending ``dac_step_ps``.
     - ``model`` prints the step at the lock code: 3.82 / 2.90 / 3.55 ps at tt / ss / ff (CI).
   * - L7 Demux shift hold race (watch)
     - The shift flop takes the previous decision on the slicer's own edge, with 30 ps of hold slack
       at ff before L1 and mismatch.
     - product
     - None needed. The slack stayed above 20 ps after L1, so the shift stays on its own edge.
     - ``lane`` prints ``demux_shift_hold_min_ps``: 80.5 / 106.2 / 61.8 ps at tt / ss / ff (CI),
       36.7–73.8 ps at the crossed corners ("Crossed corners").
   * - L8 Style
     - ``pi_mux`` was 200 flat device lines, and an empty ``o.txt`` was committed.
     - style
     - The decoder and pass-gate rows are subcircuits. ``o.txt`` is removed.
     - Reading. ``b_mux`` and ``b_pi`` print the same figures before and after (design runs).
   * - S1 The drawn ring's row had no locked file
     - A configuration must include the locked limits of its own name, so the ring's configuration
       could not be signed.
     - row
     - The ring's limits are locked (row ``ring_dnl``, 0.5 LSB at tt, ss and ff), and its row is in
       the specification. CI runs ``signoff run`` on the ring's configuration too.
     - ``signoff run signoff/ring.toml``: ``SIGNOFF PASS ring`` (CI).
   * - S2 A ring-schematic fault cannot be caught once the ring is drawn
     - The benches simulate the extraction. A wrong unit length in the schematic moves nothing,
       because LVS does not compare resistor bodies, and a swapped tap breaks the match.
     - bench
     - The circuit fault sits in ``pi_mux``, which stays schematic (``mux_row_swap``). The ring's
       slip is a layout fault (``ring_unit_short``, a metal strap across one unit).
     - Both caught (CI): ``pi_dnl_pvt`` 1.06–1.09 LSB, and LVS finds ports n4 and n5 shorted. The
       mux fault now reruns ``mux_select`` (``pi_mux_select``: 4 wrong codes at each corner, design
       runs).
   * - S3 The ``pi`` bench cannot fit CI as planned
     - 33 runs of about 250 ns of clock path at 2 CPU-s a ns cost about 220 CPU-min, the whole of
       CI.
     - bench
     - One run was timed at ss first. All 64 codes are stepped through the mux in the lane's own
       clock path, so no shortcut had to be shown equal. The README keeps a CI budget table.
     - README, "CI budget": ``pi`` 184.5 CPU-min, 286.6 CPU-min in all against 240 (CI); 63.9 and
       167.8 in the 8-core run of commit 81a84a2 (M11).
   * - S4 The latency bench would retrain
     - Benches share no results, so "the trained code" meant running the whole ``model`` bench
       again inside ``latency``.
     - bench
     - The row is the worst over all 64 codes, 4 divider start states and 16 word offsets, with no
       training. ``lane`` prints its own pad-to-q at its trained code as a cross-check.
     - ``latency`` 51.07 / 51.51 / 50.74 UI at tt / ss / ff (CI). Pending ``latency_plan`` and
       ``latency_bench_cpu``.
   * - S5 No block made the common clocks
     - The retime's quarter-period sample, the word clock and the flow's constraints need a common
       ÷4 (0° and 90°) and ÷8 of the forwarded clock, and no block made them.
     - row
     - ``clk_wdiv`` in transistors, one for the 16 lanes.
     - ``model`` prints its delays at each corner, and ``latency`` runs it from the forwarded
       clock's pads (CI). Block bench ``b_wdiv`` at tt, ss and ff (design runs, the block unchanged
       since commit bab6edb).
   * - R1 The flat 16-lane flow cannot fit CI
     - ``rx_top`` flat is 34.6k cells and needs about 65 min of wall time on 4 threads. The bench
       stops at 5 min, so the five flow rows were never judged.
     - row
     - The logic is hierarchical: ``rx_lane`` (one lane's retime, checker, DLL controller, deskew
       and status registers) and ``rx_ctrl`` (training sequence and registers) are hardened alone,
       and ``rx_top`` is 16 ``rx_lane`` and one ``rx_ctrl``. The lanes' status reaches ``rx_ctrl``
       over a read bus (lane select, address, 16-bit data), so ``rx_ctrl`` has 143 pins, not 841.
       The 16-lane assembly is ``make flow-top``, recorded outside CI.
     - ``flow`` in CI, worst of the two blocks: 0 route violations, setup and hold slack 0.050 and
       0.082 ns at slow, 0.134 and 0.061 ns at fast, 17.0 CPU-min (budget 20). ``make flow-top``
       (recorded run on commit 430810a): routed with 0 violations, setup -0.067 ns at slow and hold
       -0.020 ns at fast, pending ``flow_top_timing`` (datasheet, "Hardened blocks").
   * - R2 The retime's sample window is narrower than a routed lane's spread
     - With setup and hold under the 5 % derate, the slow window [0.90, 1.25] ns leaves 0.86–0.92 ns
       of nominal path. The pad is 1.0 ns, and routing moved the path by 0.1 ns.
     - row
     - The window was widened in the RTL, not padded after routing: a pad moved 0.1 ns in routing
       and the flow's repair shortened it. The sample flop and both capture flops take D straight
       from the pins, and the edge choice is made behind the flops at no added latency. ``rx_lane``'s
       clk250q tree leads clk250's by 0.4 ns at slow. The lane clock's window is 0.75 ns wide,
       against 0.35 ns before.
     - ``flow`` in CI: ``rx_lane``'s sample margin 0.406 ns at slow and 0.483 ns at fast, setup
       and hold slack met at both corners (row R1).
   * - R3 Slicer offset from its own kickback
     - ``din`` reaches ``inp`` through the pad's 410 Ω and ``inm`` sits on 20 pF of vref. Each
       slicer's tail pulls ``din`` down 48–68 mV inside its own sampling window, and the trip point
       through the pad is +20…+25 mV at tt and +40…+45 mV at ff, against −2…0 mV from an ideal
       source.
     - product
     - ``vref_path``, a copy of the pad's series path, takes vref to both slicers' ``inm``, so each
       slicer's kick is common mode. The model's slicer deck measures the offset through ``rx_pad``
       with both slicers firing and the kick at ``din`` at the other slicer's sampling instant.
     - ``model`` prints ``slicer_offset_pad_e_mv`` and ``_o_mv`` at tt / ss / ff: 0.0 / 0.0 at tt, −1.0 / 0.0 at ss and +0.5 / +0.5 at ff (CI-15).
       ``b_slicer`` through the pad: +1.0…+1.75 mV at the three corners and at ss, 1.71 V, −40 °C
       (design run slicer_final).
   * - R4 The model's eye is not a bound
     - The model gives 0.875 / 0.849 / 0.908 UI against the lane's 0.833 / 0.794 / 0.879. The far-end
       drivers switching together move a crossing by 11.5 ps, the clocked slicers by 0.010 UI, and the
       budget's aggressor skew range is fixed at zero.
     - bench
     - Joint-edge decks (victim and aggressor edges together, four direction pairs, −50…+50 ps) and a
       crossing-shift deck (the lane's data path with its slicers clocked and held) at each corner;
       the far end's ±50 ps lane-to-lane skew a stated input; the model's eye at its worst skew.
     - ``lane`` prints ``model_minus_lane_eye_ui``, the lane's aggressor at the model's worst skew:
       −0.0129 / −0.0098 / −0.0321 UI at tt / ss / ff (CI-15). Test: ``tests/cases/model_joint_case.json``.
   * - R5 The ring passes the taps' DC offsets
     - At lock the delay cells are linear, so their input pairs' Vt mismatch reaches each tap as a
       DC offset (its duty error). The ring is resistive at DC and passes it. The ring model treats a
       duty error as a common-mode phase shift, which cancels.
     - row
     - ``tap_dcb``: a 150 fF MIM capacitor from each tap to its buffer's gate, each gate held by
       9.3 kΩ at its own tap pair's common mode (τ ≈ 1.75 ns). ``model/ring.py`` treats a tap's
       offset as a DC pattern (``offset_ratio`` 0.850 for the drawn ring). Attempt 3 on the goal.
     - Design run with ideal DC blocks over the 30 seeds: 0.547 (Design failures, "Interpolator").
       ``ring_sigma_ratio`` over the 30 seeds with ``tap_dcb``: 0.511 (tap 77.4, ring 20.2 ps² means;
       ring 38.0 before), INL 1.54 LSB at worst (2.36 before), goal met (CI-15).
   * - R6 ``dll_pd`` input pairs in triode
     - The drains sit one PMOS diode below vdd and the gates at the CML level. Vds against Vdsat is
       0.109 / 0.126 V at tt and 0.050 / 0.113 V at ss, 1.71 V, −40 °C.
     - product
     - Not kept: low-Vt mirror loads with a 2.9 kΩ output clamp held the pairs in saturation at every
       corner, but under mismatch the detector stuck at late = 1 (pi sample 30). Pending
       ``review_R6``, ``pd_small_swing``.
     - ``b_dllpd`` (now driven by the line itself, flip point bisected on its edges): the block in the
       lane flips +6.78 / +10.89 / −1.08 ps at tt / ss / ff with a least pair margin of −0.091 /
       −0.097 / −0.082 V (runs /work/runs/s7/dllpd_old, b_dllpd_ssff); the variant's figures at tt, ss, ff and ss cold in the datasheet's
       "Block characterisation".
   * - R7 ``clk_rx`` first stage starved at the crossing
     - At ss cold the tail's Vds is 0.048 V against 0.2–0.3 V of Vdsat, and it draws 88 µA against
       about 245 µA. Every bench ties the far end's supply to the receiver's.
     - product
     - Not kept: compensated dividers to vdd at stage 1's gates gave headroom at every corner and with
       the far end's supply 5 % off, but put up to 61 mV of DC offset on the line's taps under
       mismatch (pi samples 1–3). Pending ``review_R7``.
     - ``b_clkrx`` runs the far end's supply at 0.95 and 1.05 of vdd and prints stage 1's tail and
       pair at the crossing: tail Vds 0.183 V against Vdsat 0.250 V at tt for the block in the lane
       (run /work/runs/s7/clkrx_old).
   * - R8 A code step can make a runt ck
     - The select is binary, so 31→32 flips all six bits. Through the decoder a skewed transition can
       select a code up to 7 LSB away or the complement pair (ck inverted).
     - product
     - ``pi_sel`` (two registers on ck's rise; the second takes the first only while the code still
       equals it) is built but not in the lane: at ss clk4 slips. Pending ``review_R8``.
     - ``b_pisel`` steps 7↔8, 31↔32, 63↔0 with the bits 200 ps apart through ``pi_mux``,
       ``cml2cmos`` and ``clk_div``: no runt or slip at tt and ff, slips in 6 of 13 periods at ss
       (design runs f_b_pisel*).
   * - R9 Retrain reads stale status
     - ``train_seq`` reads ``locked``, ``fail_lo`` and ``fail_hi`` one clock after ``start``, before
       ``dll_ctrl`` clears them, so after a range failure every retrain fails at once. ``freeze``
       inside the scan hangs deskew, and a loss of lock after the lock step ends training as
       trained.
     - product
     - Each step is broadcast with the lanes it names, and ``rx_ctrl`` reads a lane's answer only
       once the step of three clocks back is in force. A CLEAR step stops the DLLs and clears the
       flags before LOCK, and the scan waits for every DLL to lock again. Under ``freeze`` deskew
       still counts the judgements of words already taken and holds only new takes, and a lost lock
       after LOCK ends in FAIL_LOCK_LOST (code 8).
       A lane can be retrained alone while the others carry traffic.
     - ``logic`` cases ``retrain``, ``freeze``, ``scanloss`` and ``lanetrain``: they fail on the RTL
       of commit d5b42bc ("Design failures", "Logic") and pass in CI, in 0 failures of 270
       checks.
   * - R10 The 16-lane stand-in is one lane sixteen times
     - Lanes 1..15 take lane 0's eye and nominal PI curves, from one draw. The logic bench reads a
       committed measurement of an older tree.
     - bench
     - Each lane takes the PI phase deviation of one of the ``pi`` bench's 30 seeds (recorded in
       ``tests/cases/`` with the command that made it) on top of the corner's nominal curve, and its
       own slicer-offset draw. The ``model`` bench writes three lane draws at its corner.
     - ``logic`` trains on the three committed draws at tt. ``model`` trains the three draws at each
       corner and prints the least and largest trained window: 11 and 19 codes at tt (CI).
   * - R11 The lane cannot be trained at slow, cold, low supply
     - At ss, 1.71 V, −40 °C ``b_slicer`` finds no flip in its aperture sweep, so ``model`` and
       ``lane`` stop in their block stage. At ff, 1.71 V, 105 °C ``model`` stops on a NaN, because
       its clk250 delay window is one clk4 period long.
     - product
     - Low-Vt slicer pair and latch nmos (clk->q 165 / 174 ps there), an aperture sweep to +192 ps,
       the clk250 delay read over 1.5 clk4 periods.
     - ``make crossed-lane`` (doc/crossed-lane.md, recorded on commit 7cb2130): the trained lane
       carried PRBS7 with 0 errors at ss, 1.71 V, −40 °C (eye 0.747 UI) and at ff, 1.71 V, 105 °C
       (eye 0.771 UI).
   * - R12 The specification lacked paragraphs
     - The project's copy of the specification lacked its style, design-review, evidence and
       out-of-scope paragraphs, and with them the place of the review table.
     - style
     - The paragraphs added to the project's copy of the specification, and the review table moved
       to this document.
     - Reading.
   * - D1 A DC block still settling when the benches read
     - The benches start from an operating point with the clock pads at the rails, so the blocking
       capacitors hold ±0.49 V. With a corner at 1/50 of the clock, 0.32 V is left at the ``pi``
       bench's 4 ns read, about 130 ps of ring error.
     - bench
     - Every forwarded clock starts from rest (the pads at the crossing level, the far-end drivers
       low), ``tap_dcb``'s corner is near 90 MHz, and the ring and ck are read from 16 ns, 8.5 τ
       after the clock starts.
     - ``pi`` prints ``buffer_input_dc_max_mv``: 0.099 / 0.311 / 0.027 mV at tt / ss / ff, at most 0.232 mV over the 30 seeds (CI-15).
   * - D2 Pair mode: the second mux breaks the ring's DNL
     - The selected member loads its 8 nodes with about 25 fF. The other bit's steps move by up to
       0.46 LSB, and a bit's phase moves 21 ps between training and traffic.
     - row
     - Built: ``pi_mux``'s pass gates W=0.6 / 1.2 (were 2 / 4) and its shared pair W=2 (was 4), 5.5 fF
       on a member node and 11.6 fF on n(c) (b_mux at tt); ``pair_mux`` holds both bits' muxes, and
       ``pair_pi`` sweeps the second bit's mux with the first parked at code 7. Open: the first bit's
       phase moves 0.315 LSB at ss against 0.25 (pending ``pair_cross_move``); the bits of a pair are
       scanned at once, not one after the other (pending ``pair_scan_order``).
     - ``pair_pi`` (CI-18): DNL 0.378 / 0.500 / 0.313 LSB, INL 0.487 / 0.649 / 0.411, monotonic,
       partner move 0.221 / 0.315 / 0.239 LSB at tt / ss / ff; the drawn ring with two whole muxes
       0.397 / 0.420 / 0.387 LSB (bench ``ring``, printed beside ``ring_dnl``).
   * - D3 Pair mode: a bit's retrain or repair hits its partner
     - Retraining a bit restarts the shared ``dll_ctrl`` at code 0, and the taps move 110–267 ps
       under the partner's traffic. A range failure takes out two bits, which a one-lane shift
       cannot repair.
     - product
     - Built: in ``rx_top``'s pair setting a one-bit retrain leaves its path's DLL running while the
       partner is in service, a DLL range failure answers on both bits, and repair maps the spare
       pair in.
     - ``logic`` cases ``pairbit`` (bits 6 and 7 retrained alone under the partner's traffic, path 3's
       DLL not restarted) and ``pairrange`` (path 4's DLL pinned at code 0: both bits answer; the
       spare pair mapped in, words compared), CI-18.
   * - D4 CI has no room for new rows
     - 170 CPU-min measured and about 19 for the faults, with the wall time already over 30 min. The
       hardened flow adds 19–22 CPU-min, and pair rows at every corner push the sum past 250.
     - bench
     - ``signoff/pair.toml`` runs in CI beside the lane's configuration, on 2 of the 8 cores (the
       lane's on 6), so the pair's benches and faults add wall time only where they outlast the
       lane's. The pair deck does not carry the lane's rows (it would fit five of the six, not the
       single bit's energy); since M11 it takes 3 of 8 cores.
     - README, "CI budget": the 8-core run of commit 81a84a2, 1589 s and 167.8 CPU-min in all (M11);
       pending ``pair_deck_cpu``.
   * - D5 The model is not yet a bound at ss
     - The two new terms of R4 remove 0.040 of the 0.042 UI at tt only. At ss the model's eye is
       0.055 UI wider than the lane's, and the ±50 ps skew that closes the rest is never applied in
       the lane.
     - bench
     - The joint-edge and crossing-shift terms are measured at each corner, and the lane's aggressor
       runs at the model's worst skew (row R4).
     - ``lane`` prints ``model_minus_lane_eye_ui``: −0.0129 / −0.0098 / −0.0321 UI at tt / ss / ff (CI-15).
   * - M1 ck and ckb are not T/2 apart under mismatch
     - Spacing error 46 ps rms over 30 seeds at tt, −134..+144 ps; 10 mV at ``cml2cmos``'s input
       moves it 17 / 22 / 14 ps at tt / ss / ff.
     - bench
     - Open. ``dcc`` and ``cml2cmos``'s trim input are built and benched on branch ``dcc`` (``b_dcc``),
       not yet in the lane: the ``pi`` bench reads ckb 2.4 ns after each change, before the loop
       settles (4.3 / 5.4 / 2.3 ns to 1 ps after a 37-43 ps step at tt / ss / ff).
     - ``b_dcc`` on nominal devices: settled spacing 0.02 / 0.003 / −0.04 ps, range 227 / 310 / 204
       ps, 323 / 273 / 399 µA (design run /work/runs/dcc_bdcc_pvt2); its 30 seeds not run. Pending
       ``ck_spacing``.
   * - M2 ``cml2cmos`` gets half its swing at ss
     - 0.26 V pp at ``cml2cmos``'s input at ss against the 0.40 V pp floor.
     - bench
     - Built: ``pi_mux``'s shared pair at 50 µA a side into 7.3 kΩ loads, level-2 pass gates W=0.6;
       ``pi`` and ``pair_pi`` print ``c2c_input_vpp_min`` and ``_max``.
     - ``pi``: 0.683 / 0.432 / 0.973 V pp at tt / ss / ff, 0.578 at ss 1.71 V −40 °C (design runs
       /work/runs/swing_c3_pi, swing_c3_pi_sscold); datasheet, section 8, pi_mux.
   * - M3 ``dll_pd`` still in triode (R6)
     - Input pairs' Vds − Vdsat −0.091 / −0.097 / −0.082 V at tt / ss / ff.
     - bench
     - Open. Two resistor-loaded stages ahead of the converter (branch ``pdfront``) hold the input
       pairs +0.79..+0.99 V from triode and flip within 4.2 ps on the line's edges, but sample 30 of
       the ``pi`` bench locked at DAC code 45; not merged.
     - ``b_dllpd`` runs /work/runs/pdf_after_dllpd_*, ``pi`` 30 seeds pdf_after_pi_tt. Pending
       ``review_R6``.
   * - M11 CI cannot run on a 2-core machine
     - 375–385 CPU-min in the CI run of commit a6ae8b6 (4312 s on 8 cores, a third of them idle for
       its last 24 minutes); on 2 cores about 190 minutes against CI's 120. The four pair faults
       reran ``pair_pi`` at three corners (about 57 CPU-min), ``pi`` held every code 3 ns, and the
       benches that ran two simulators at once counted as one core each.
     - bench
     - Built: the five mux and select-bus faults rerun the short DC select benches (rows
       ``pi_mux_select``, ``pair_mux_select``; ``pair_select_crossed`` caught); ``pi``'s holds placed
       (odd codes 2T + LSB, even 3T + LSB) and its walk from two curve codes; every bench one
       simulator at a time under ``make test`` and the cores from nproc, the lane's and pair's
       configurations split by their measured CPU (one after the other below 4 cores); the ring bench
       at 5 ps steps; CI prints the CPU table (``benches/cpu_table.py``); the block measurements of a
       corner made once for the lane, model and pair benches (``benches/blocks.py``); the DAC-span
       fault aimed at the short ``dll`` bench (row ``dll_lock_range``).
     - The 8-core run of commit 81a84a2 (``.ci/run`` on a clean clone, empty HOME): CPU table 167.8
       CPU-min, 1589 s of wall; ``SIGNOFF PASS ring``, ``SIGNOFF PASS pair``, ``SIGNOFF OPEN lane``
       (only ``ck_spacing``, issue "ck and ckb spaced under mismatch"); faults 3 of 3 (lane) and 4 of 4
       (pair) caught. Before it, commit e72d3d4: 235.9 CPU-min, 2438 s. The same commit on two cores
       (``taskset -c 0,1 bash .ci/run``): 4823 s (80.4 min), 156.7 CPU-min, the same verdicts; commit
       40fecdb took about 117 min and 213 CPU-min there (README, "CI budget").
   * - I1 The datasheet's ``pad`` pin quoted the pad cell
     - The slicers behind the series resistor add about 18.5 fF; reflection and crosstalk take the
       pin past both rails.
     - product
     - Datasheet sections 1, 2.1 and 3.
     - ``b_pad``, run pad4; reading.
