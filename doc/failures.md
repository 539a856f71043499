# Design failures

Each failure met while building the lane, with its cause and fix. Newest last within each part.

## Lane benches (benches/lane.py, blocks.py, deck.py and their decks)

- **Lane decks crawled: 2 ps steps.** Cause: `.tran 2p` sets ngspice's largest step to 2 ps, so a 90 ns
  run took 45,000 steps whatever the circuit did. Fix: `.tran 10p`; edges still get small steps from the
  truncation-error control, and crossing times are interpolated between the computed points.
- **Clock deck probed ring nodes that don't exist.** Cause: `v(xl.xline.n0)`: a net that is a port of
  lane_line takes its name from the level above, `xl.n0`. Fix: probe `v(xl.n0)` etc.
- **Behavioural lane stalled at every data edge.** Cause: the behavioural slicer's decision was a tanh
  0.2 mV wide; data slewing at 10 V/ns crossed it in femtoseconds. Fix: 5 mV wide (the decision is still
  digital at the pad's swing).
- **Transient stopped: "timestep too small" at a far-end driver.** Cause: trapezoidal integration with the
  drivers' 20 ps edges into the tightly coupled ladder. Fix: `.options method=gear` in the far-end part of
  every lane deck.
- **Pad deck stopped at 53.5 ns (tt) even with Gear.** Cause, found later: the end of the ideal drivers'
  input ramps (see "Lane integration" below); with the behavioural slicer in place the same deck had run,
  which first pointed at the slicer. First fix: `rshunt=1e10` (10 Gohm from every node), which let that
  deck run once; the real fix is the 10 ps RC on the driver inputs. Whether rshunt is still needed was
  not tried.
- **Swapping one block for its behavioural view broke parameters.** Cause: ngspice ignores a second
  definition of a subcircuit but then misreads the first one's parameters (`tcq=$`). Fix: the design-only
  switch LANE_BEH takes the named blocks out of the netlist before adding their behavioural views.
- **Whole-lane deck ran its transient twice (review L4).** Cause: a `.meas` line in the netlist beside
  `run` in `.control`: batch mode runs the analysis once for each. Fix: the measure inside `.control`
  after `run`; the bench now fails if a deck's log shows two transient solutions.
- **Decks carried far ends they did not use.** Cause: every deck included both channels and all four
  drivers; the aggressor's PRBS9 edges set about 200 time points a ns in the delay-line and clock decks.
  Fix: far ends as subcircuits placed only where used (tt, h-lane runs `base_tt` -> `after_tt`: delay-line
  deck 171 -> 54 CPU-s, clock deck 208 -> 133 CPU-s).
- **A 130-UI transistor pad deck served only to find an eye centre.** Fix: single-bit pulse responses
  (victim, aggressor, zeros side by side) and superposition: 87 -> 11 CPU-s.
- **Sparse factoring took 180 of 785 s of the whole-lane deck.** Fix: KLU (`lane_supply.cir`); every
  crossing after 5 ns within 0.015 ps of the Sparse run, same time points and iterations, 785 -> 457 s (tt).
- **Lane stopped at ss with another PRBS7 start state (review L3), first cause.** "Timestep too small"
  53 fs before a bit boundary at 37 ns (start 0x15, aggressor seed 0x1C7), reported at a supply's branch.
  Cause: the far-end driver (bench part) had no junction geometry; as the channel's reflection carried the
  aggressor driver's output drain through 0 V, Newton failed at every step. Ruled out first, each still
  stopping at the same instant: 5 kohm on the code sources, junctions in clk_div, KLU. Fix: ad/as/pd/ps on
  every `tx_drv` device; the same deck then ran to its end.
- **First compared group held start-up decisions at ss.** Cause: with the bias settle cut to 5 ns, loads
  were read from 7 ns on; 2 errors in group 0 in two pattern runs. Fix: bits read from loads after 9 ns.
- **The model part's slicer deck took 58.7 CPU-s.** Cause: seven phase-detector instances for the PD
  offset ran over 10 ns at 179 points a ns. Fix: they moved into the 6 ns delay-line deck (net 14 s saved).
- **pi_mux and cml2cmos block benches ran their transients twice (L4).** Cause: `.meas` beside `run`. Fix:
  measures into `.control`; the same figures, b_mux 289 -> 141 CPU-s, b_cml2cmos 7.1 -> 5.7 CPU-s (tt).
- **The DAC fault was no longer caught once each lane carried its own PI curve (CI run of commit
  0306030, exit 2).** Cause: with the span resistor's slipped decimal point the line stays far off
  lock, and at ff the lane's clock phase then deviated 139 ps from the LSB line; the model's tables
  wrote that deviation in 8 signed bits (±127 ps) and refused it, so the `model` bench stopped at ff
  with no `train_time` where it should have trained into the range failure (tt and ss gave 8192 word
  clocks). Fix: the deviation is written in 12 signed bits, wrapped to a clock period; the faulted
  `model` bench at ff then gave 8192 word clocks and failure code 2 (a design run of the fault's
  patch on the tree of commit 0aa1e1b).
- **The model's eye was no bound (design review R4, D5).** Cause: the far-end CMOS drivers switching
  together move a crossing that a linear sum of pulses misses, the clocked slicers move din's
  crossings, and the skew range was fixed at zero. Fix: joint-edge decks (victim and aggressor edges
  together, four direction pairs, -50..+50 ps every 10 ps), a crossing-shift deck with the lane's own
  data path clocked and held, the far end's +-50 ps lane-to-lane skew a stated input, the lane's
  aggressor at the model's worst skew. The first cut took the joint term as a voltage waveform: a
  pulse's rise and fall are not alike, so the model's sum over a run of ones was off by about
  240 mV at each boundary inside it and the term moved neighbouring crossings (run dev/j1 of the
  bound helper); it is now a crossing-time shift. The crossing-shift deck first asked for 20
  crossings a direction where a 40 ns record holds 16 (run dev/s1); it reads 10.
- **The lane bench at ff did not finish in 45 minutes on the bound helper's branch** (run lane_ff,
  aggressor at -40 ps): its whole-lane deck's operating point fell back to a transient operating
  point and the transient ran 43 CPU-min unfinished. On the merged tree the operating point converges
  by dynamic gmin stepping (the far-end clock drivers rest low, the slicer's tail is standard-Vt).
- **The crossing-shift deck stopped the model and lane benches at ss (CI run of commit 626adc6).**
  Cause: it kept only the record after SETTLE, and a clocked fall crossing 26 ps after SETTLE had its
  unclocked twin just before it, so the nearest twin was a whole bit pattern away ("a clocked fall
  crossing has no unclocked twin within 125 ps"). Fix (commit d90c1a5): the clocked crossings are
  taken from SETTLE on and their twins from the whole record; the model bench at ss then ran through
  the deck (design run /work/runs/s7/fix/model_ss2: late shifts 33.8 / 34.4 ps rising / falling).
- **pi.py stopped on `ModuleNotFoundError: model` after the bench split** (commit e2b55f4): it took
  the repository root on its path from lane.py. Fix: pi.py puts it there itself.

## Channel (channel/fit.py)

- **Skin effect too large for the line.** Cause: with the skin part 2.5x R_dc at 1 GHz, the causal internal
  inductance (385 nH/m) exceeded the line's whole L (335 nH/m), so K > 1; 3 dB in 67 ps of line needs
  R > wL. Fix: the loss is mostly the trace's resistance, the skin part 0.25x R_dc.
- **FEXT could not reach -26 dB.** Cause: with microstrip-like kC = 0.3 kL, FEXT was -35 dB at kL = 0.3
  and needed K > 1 to go further; on this resistive line FEXT comes from the odd mode losing about four
  times what the even mode loses. Fix: kL = kC (a trace between two planes), fitted k = 0.583.

## Bench parts

- **Driver bench lost its DC measures.** Cause: a `.dc` beside the `.tran` in one deck printed only the
  transient measures. Fix: output-forced driver copies, read inside the `.tran`.
- **Driver V-I not straight.** Cause: with a 20 ohm poly share, the pull-down slope at mid-swing was 153 ohm
  against a 52 ohm chord (tt) as the NMOS neared saturation. Fix: 30 ohm of poly and a wider output stage
  (slopes 54 / 60 ohm).

## Clock path and DLL (clk_rx, cml_dcell, dll_pd, bias_dac, bias_gen)

- **Behavioural delay wrong.** Cause: a `{a-b}` parameter inside a B-source expression is pasted without
  parentheses. Fix: `({...})`.
- **Behavioural operating point singular.** Cause: `pow()` overflowed in Newton iterations. Fix: clamp the
  argument, add a 1 Gohm leak.
- **Delay cell range too small (34-64 ps a stage).** Cause: varactor W=20. Fix: W=40 L=1.5; the varactor's
  overlap is fixed capacitance that narrows the range, so length was traded for it. At equal gate area
  in a four-cell chain at tt, L=1.5 (W=40) gave 76..161 ps a stage over vctl 1.4..0.8 V, against
  89..160 ps for L=0.5 (W=120).
- **ss code-0 delay 460 ps (limit 425, design review F12).** Cause: the DAC spanned only 1.22..0.80 V.
  Fix: top of the span at 0.75 vdd and the L=1.5 varactor: 395 ps at ss.
- **DAC MSB step 0.3 LSB.** Cause: bit-inverter on-resistance 2 % of 2R. Fix: larger drivers: 0.8 LSB.
- **Line bench stopped at the code-64 step.** Cause: 2 ps maximum step with 0.1 ns edges. Fix: 5 ps step,
  0.3 ns code edges.
- **PD converter lost the line's small swing at top codes.** Cause: W=2 pair at 100 uA. Fix: W=4 at 150 uA
  and a resized second stage.
- **PD flipped every period at code 120.** Cause: arbiter plus SR latch reacts to levels, so a falling-edge
  race flipped `late`. Fix: a D latch open only while both requests are high.
- **PD switched 28 ps before T/2 in the line.** Cause: the slow stage-3 edge passed its converter later than
  the fast clk_rx edge. Fix: clk_rx's output stage is a copy of the delay cell; now within about 6 ps.
- **DAC step above 4 ps of line delay (4.36 ps tt, 4.86 ps ff) — first attempts (met at the lock later: see L6 below).** Attempts: span 0.234 vdd gave
  3.6 ps but failed the ss range; 0.30 vdd gave 4.63 ps at ff; 0.32 vdd gives 4.36/4.86 ps. Cause: the
  varactor's steep C-V under a linear DAC. Next: finer steps where the C-V is steep, or a flatter C-V
  (NMOS and PMOS varactors mixed lowered the peak slope about 15 % in a chain test).
- **bias_gen unit current +30 % at ff — fixed later by the replica bias (L5 below).** A wider reference resistor did not help; it was first tried
  with typical resistor models, which wrongly suggested it did.
- **vctl ripple 10 mV pp at ff — cause found later (below).** A shorter decoupling device (L=10 to L=2) changed nothing.
- **L5: CML swing low at ss, tail current +30 % at ff.** Cause: I = (vdd - vbn)/R, so I*R_load followed
  vdd - vbn. Fix: a replica bias (bias_gen) holding 16*I*R_load of a 1/8-scale replica at 0.27*vdd.
  Swing of the delay cell at tt/ss/ff 0.395/0.267/0.499 -> 0.406/0.311/0.476 V, unit current
  49.96/38.82/65.00 -> 48.98/39.60/61.11 uA (b_dcell, b_biasgen). The first cut, a bare resistor into
  four diodes, drew 0.21 mA from vdd (b_biasgen).
- **Replica loop without a preamp held the swing only to about 6 %.** Cause: loop gain about 1.5. Fix: a
  preamp. **It then oscillated at ff (16 mV pp on vbn).** Cause: 10 kohm preamp loads, too much gain for
  the vbn pole. Fix: 5 kohm loads, loop gain about 5. **The preamp at L=1 drew a kit warning at ss
  (negative Eta0).** Fix: L=0.8.
- **Delay-cell swing at ss stayed 0.28 V with I*R held.** Cause: at 150-155 ps a stage the output reaches
  only about 60 % of its DC swing. Fix: input pair W=8 -> 16 (0.31 V); W=24 gave no more, and it
  needed a wider vctl span for the same delay range (chain swept at ss and ff in 0.02*vdd steps of vctl).
- **L6 DAC step 4.4-4.9 ps — met at the lock code.** Attempts: W=16 pair alone gave 4.4 ps at the ff lock;
  narrowing the span from 0.75..0.43 vdd to 0.707..0.427 vdd gave 3.72/2.82/3.82 ps a code at the lock
  code (tt/ss/ff, b_dline), with code 0 at ss 414.5 ps (< 425) and code 127 at ff 585.8 ps (> 575).
  Cause: the first span was 32 ps wider than ss needs: with it, ss code 0 sat 32 ps inside its 425 ps
  and ff code 127 was at 583 ps (b_dline, runs build/h-bias/w16_dline_ss, _ff). The narrower span's
  figures come from runs build/h-bias/fin_dline_tt, fin2_dline_ss and fin_dline_ff. Still over 4 ps away
  from the lock: 4.11 ps at ff, codes 84-88.
- **vctl ripple at ff — cause found.** Each cell puts about 0.18 mA at 2 GHz on vctl (the cells' vctl
  currents split in a scratch run of the line at ff); the four cancel at
  T/8 a stage, so the ripple is small at the lock (1.49 mV pp at ff) and large where the line runs far from
  it (8.8 mV at code 64 at ff, 92 ps a stage).
- **clk_rx duty error with unequal input edges 7.4 -> 12.5 ps after the W=16 stage 2.** Cause: the wider
  stage-2 gates slow stage 1 (the input itself carries 10.5 ps). A stage 1 of 8 units gave 11.9 ps; not kept.
- **Phase detector misreads a 0.2 V slow input — open.** Cause: its converter's gain is too low at that
  swing: after L1 b_dllpd at tt reads early even 50 ps late in that case (fc peaks at 1.28 V, not 1.73 V).
  The line's taps swing 0.31-0.48 V, above that case.
- **dll_pd's input pairs in triode (design review R6), fix taken back out.** Cause: each converter's
  PMOS mirror diode (W=2, Vsg 1.13 V at 75 µA) pulls the drains down to about the sources' level; on
  the new bench (`b_dllpd` driven by a `clk_rx` and four `cml_dcell`) the block as in the lane has a
  least margin Vds - Vdsat of -0.091 V at tt and misreads the small-swing case (run
  /work/runs/s7/dllpd_old). Tried: low-Vt PMOS loads alone left the output-side device at Vds
  0.067 V against Vdsat 0.127 V, since ro swung 0.45-1.8 V behind the input; with a 2.9 kΩ clamp from
  each output to its diode node (ro within 0.88-1.28 V) the least margin was 0.230 V at tt and
  0.163 V at ss, 1.71 V, -40 °C (clock helper's runs f_b_dllpd*). Under mismatch that detector
  stuck: in sample 30 of the pi bench at tt `late` stayed 1 while the walk took the half-period from
  500 to 399 ps (run v_oldrx30-out, the tree with tap_dcb and the old clk_rx), most likely the
  clamped 0.4 V swing against the following inverter's threshold. Taken back out (pending
  `review_R6`, `pd_small_swing`).
- **clk_rx's first stage starved at the crossing (design review R7), fix taken back out.** Cause: the
  pair's gates cross at vdd/2, which leaves the tail 0.048 V of Vds at ss cold. Tried: compensated
  dividers to vdd at stage 1's gates (res_high_po W=0.69 L=20, 14 fF MIM across the series leg), so
  the gates cross near 0.75·vdd: tail margin 0.112-0.271 V over the corners, 0.090 V at ss with the
  far end's supply 5 % low (clock helper's runs f_b_clkrx*). Under mismatch the line then went wrong:
  the pi bench cut after its first hold, samples 1-3 at tt, gave lock half errors -28.0 / -45.2 /
  +120.7 ps, tap DC offsets up to 61 mV and tap duty errors up to 78 ps (run chk30-out, merged tree);
  the same tree with the old clk_rx gave -11.4 / -4.0 / -3.2 ps and 2.7-14.3 mV (run v_oldrx-out),
  and with the old dll_pd instead +94.0 ps at sample 3 (run v_oldpd-out), so the dividers were the
  cause. The old clk_rx is back (pending `review_R7`). The divider version's faster edge had also put
  the line input's rise 5 ps before the pi bench's fixed 2.4 ns read window ("measure tb out of
  interval", run g_pi_tt of the clock helper); the pi bench now reads from the first line-input rise
  after the clamp opens, 4.5 ns a transient.
- **pi_sel, the retimed PI select (design review R8), not in the lane.** Attempt 1 (A on ckb, B on
  ck): at tt the compare settled about 480 ps after A's clock, so B took mixed codes (7 -> 0 held
  1.7 ns, 32 -> 0 -> 31) and ck lost a pulse (runs in a scratch folder of the clock helper). Attempt 2
  (A on ck's fall) missed B's setup. Attempt 3, in the tree: both registers on ck's rise, a
  NAND3/NOR2 compare and a 4x clock buffer; clean at tt and ff, but at ss the shortest ck high is
  272 ps and clk4 slips in 6 of 13 periods, cause not found; in the pi bench's deck it lost a ck rise
  at code 62 and took 750 CPU-s. Kept out of the lane (pending `review_R8`).

## Data path (rx_pad, slicer, demux14, clk_div)

- **NAND SR latch too slow (clk->q 275 ps at 400 mV, tt).** Cause: one NAND output moves only after the
  other has switched. Fix: a symmetric output stage driven from the StrongARM nodes with weak keepers
  (after Nikolic); this departs from the architecture's "NAND SR latch", see the slicer's header.
- **Kit diode stalled the transient at t = 0.** Cause: `pd2nw_05v5` with its cathode on an ideal supply
  (a 600 pohm internal resistor). Fix: the kit's `_esd` diode flavours.
- **Kickback 29 mV pp at tt (first sizing) — still over 20 mV at the high input level.** Cause: input pair
  W=8 L=0.5 and a 152 ohm CDM resistor. Fix: pair 10/0.2 and 410 ohm. Tried and dropped: 1 kohm gate
  resistors (18 mV at ff, but aperture 33 -> 48 ps), clocked MOS dummies (worse, 27-32 mV pp at ff).
- **clk->q 243 ps at 10 mV, tt (first sizing) — still 202 ps at ss.** Fix: input L 0.5 -> 0.2, tail W 4 -> 16,
  skewed output inverters.
- **Divider dead, 255 uA.** Cause: transmission-gate pins written node-node-gate, not d-g-s. Fix: pin order.
- **Slicer bench threshold moved.** Cause: slicers sharing one reference divider kicked each other. Fix: a
  divider per group, an ideal reference for the aperture sweep.
- **L1: the slicer got slower and wider with junction capacitance — open.** Cause: the drain and source
  junctions load dp/dm, xp/xm and the outputs. clk->q at 10 mV 150/153 -> 176/184 ps (tt), aperture 27 ->
  39 ps (tt); kickback fell slightly (24.1 -> 22.0 mV pp). No resizing tried yet.
- **Divider's clk4b a whole ck period late at ss (found at the crossed corners).** Cause: the retiming
  flop sampled the buffered clk4, 448 ps after ck, against a ckb edge at 500 ps, so clk4b came 1415 ps
  after clk4 (b_clkdiv, junction areas on). Fix: it samples clk4 before its buffers; clk4b - clk4
  374-425 ps at every crossed corner, 381 ps at ss.
- **CML-to-CMOS duty error 27 ps at ss and -40 C (crossed corner) — open.** Not yet studied; -2.9..4.5 ps
  at the other crossings. With the 150 uA tail and 2:1 copies (Interpolator) 23.3 ps, -2.6..4.9 ps at
  the others (b_cml2cmos, runs build/crossed_c2c_a3_* of the clock helper). Likely cause, not checked:
  a falls through one mirror more than it rises (cB into Mna), and that pole is slower when cold.
- **Lane stopped at ss on two more patterns (review L3, second cause): "Timestep too small" at rx_pad's
  secondary diode node (33.5002 ns with PRBS7 start 0x41 and aggressor seed 0x155; 29.5005 ns with 0x66 and
  0x03A).** Cause: in ngspice the kit's n+/pwell diode (`pw2nd_05v5` and its `_esd` flavour) has a step in
  its junction charge at 0.1 V forward (fc*php), where the sidewall charge changes branch; one such diode
  ramped 0 -> 0.2 V forward at ss stops at exactly 0.1000 V (with any nonzero perimeter), and in the lane
  crosstalk pulls din to -0.103 V at 33.50 ns. Fix: grounded-gate NMOS primary and secondary clamps to vss
  and a gate-to-vdd PMOS secondary, the p+/nwell `_esd` diode kept as the primary to vdd; all four
  patterns at ss then ran to their ends with 0 errors in 128 bits (eye 0.794-0.797 UI; h-pad runs
  `fix_p41`, `fix_p66`, `fix_p15`, `fix_p2a`, codes 44/23 given). No tolerance or integration option changed.
- **Pad diodes simulated with a 1 um perimeter.** Cause: `pj=` is not a parameter of the kit's diode
  subcircuits and ngspice drops it without a message. Fix: `perim=`; with the true perimeter the n+/pwell
  diodes stopped the lane at 2 ns, which is why they were removed. The kit's plain (non-`_esd`) diodes stop
  at 0.5-3 ps and were no way out either.
- **The lane bench's slicer sensitivity had no value at ss.** Cause: it was first defined as the least
  overdrive resolved within the 200 ps clk->q budget, and at ss after L1 clk->q is 215-301 ps at every
  overdrive (falling output), so the model could not run there. Fix: sensitivity is the least overdrive
  whose decision reaches q within the StrongARM's regeneration window, the clock's high phase (T/2); the
  200 ps budget is printed beside it (`slicer_clkq_within_budget`) and stays open as a block budget.
- **clk_wdiv's outputs rose 57 ps later than they fell (duty 48.6 %, b_wdiv at tt).** Cause: the flops'
  complement clock cn was made from cp by one more inverter, so it fell about 50 ps after cp rose; the
  slave's transmission gate passes a rising value mainly through its pfet (gate cn), so a rising q waited
  for cn, a falling one did not (45 ps at the slave node), and the 2:1 output buffer added 12 ps. Fix: cn
  from ckb through a buffer like ck's (the cml2cmos holds ck to ckb within its skew limit), the slave
  gate's pfet 0.84 um, the output buffer's first nfet 0.84 um: rise and fall 389 / 391 ps, duty 50.0-50.1 %
  at tt.
- **Slicer offset from its own kickback (design review R3).** Cause: din sat behind the pad's series
  resistor and inm on 20 pF of vref, so each slicer's kick became a differential error of +20..+45 mV.
  Fix: `vref_path` (a copy of the pad's series path) on inm; the offset through rx_pad is then
  -1.0..+0.5 mV in the model's slicer deck (slicer helper's design runs model_ss2, model_ff2,
  lane_tt2).
- **clk->q 343 / 370 ps at ss, 1.71 V, -40 °C (design review R11).** Cause: at vdd/2 a standard-Vt
  pair barely conducts cold; the reference-side device limited the 0 decision (fall 344 ps even at
  400 mV, run base_sscold). A low-Vt tail and latch alone gave 324 / 341 ps. Fix: low-Vt pair
  (W=12 L=0.2) and latch nmos: 165 / 174 ps; the aperture sweep is wider (to +192 ps) and finds the
  flip.
- **Kickback grew with the low-Vt pair.** Cause: in reset the tail charges higher, so the gates see a
  larger step: 24.8 mV at -40 °C and 38.9 mV at ff with W=16. Fix: the CDM resistor from 410 Ω to
  about 1.2 kΩ (19.8 mV at ff); the cost is the pulse-response eye at din at tt, 0.875 -> 0.857 UI.
  The first longer resistor (W=5.73 L=20) added 8.5 fF to the pad (205.7 fF at tt, run pad3); a
  narrower one (W=2.85 L=9.5) gives 195.8 fF (run pad4).
- **The model bench's clock deck did not converge at ff with a low-Vt slicer tail** (gmin and source
  stepping failed, run model_ff of the slicer helper). Fix: standard-Vt tail (at ss cold 165 / 174 ps
  against 162 / 171).
- **The model bench stopped on a NaN at ff, 1.71 V, 105 °C (design review R11).** Cause: the clk250
  delay window was exactly one clk4 period long and the last clk4 rise fell 10 ps before it. Fix: the
  window is 1.5 periods; the crossed run reads 309 ps.
- **The offset sweep through the pad toggled at ss (run model_ss).** Cause: behind rx_pad a decision
  moves the next threshold, so decisions toggled over +5..+7 mV. Fix: the first change of each sweep
  is the trip point, and the toggling span is printed (2 mV at ss).

## Interpolator (pi_ring, pi_mux, cml2cmos)

- **Ring common mode near 1.0 V with PMOS loads.** Cause: there, transmission gates are about 18 kohm at
  W=1, so the mux RC was far longer than T. Fix: poly-resistor plus cross-coupled NMOS loads (ring CM at
  vdd - 0.31 V, the common-mode-low, differential-high load of design review F1) and PMOS pass gates.
- **The reference's isolation-buffer load (PMOS mirror x4 into NMOS loads) abandoned.** Cause: PMOS
  threshold about 1 V: at L=0.15 the ratio was 2.8 not 4, 7 kohm output resistance, a 370 ps mirror pole
  and 0.15 V pp swing.
- **First PMOS-load cut: input pair in triode at the peak (-65 mV margin), 0.34 V pp at ss.** Superseded
  by the fix above.
- **No junction capacitance.** Cause: device lines without ad/as/pd/ps get none (the kit defaults them to
  0); an off mux node read 0.5 fF. Fix: diffusion areas on every device of the three blocks. The other
  blocks still lack them (pending `junction_areas`).
- **Mux output swing 0.2 V single-ended.** Cause: 1.2 kohm loads. Fix: 2 kohm.
- **Floating mux buses.** Cause: enabling only the two selected nodes left six group buses floating; on
  reconnection edges came over 100 ps late. Fix: every node of the selected member drives its group bus.
- **Interpolator bench read unsettled edges (false 15 LSB, then 3.8 LSB, non-monotonic).** Cause: the first
  ck edge after +1 ns came before the mux settled. Fix: read the ck rise after a mux crossing at least
  1.6 ns after the code change, 3 ns a code (pending `pi_mux_settling`).
- **Computed measures failed.** Cause: `.meas param=` built on other measures failed, and `.meas` results
  are no vectors inside `.control`. Fix: computed figures with `meas` and `let` inside `.control`.
- **The line's delay was read 18 ps long at tt (the model's curve, hence the trained DAC code, five codes
  low).** Cause: when the delay cells start switching from rest their varactors take charge from vctl,
  which fell 25 mV at once and came back with the DAC's 9 ns time constant over some 40 ns; the model
  bench read the line at 4.2 ns, and the lane ran its first 40 ns on a drifting line (run x-drift-tt: the
  half-period 497 ps at 3 ns, 478 ps at 38 ns, code 72; with the clock held still vctl did not move).
  Fix: every deck that runs the line (pi, the model's line and clock decks, the lane) holds vctl through
  50 ohm at the DAC's own operating-point voltage until 3 ns (2.5 ns in the pi bench), then opens.
- **The pi bench's control section misread codes and never turned its walk.** Causes: `max(a, b)` and
  arithmetic on control vectors left codes just below whole numbers, so a bit came out one code low;
  `>` in a `let` line is an output redirection (it wrote a file named after the right-hand side), and
  `vdd` in a transient's plot is the supply node's vector. Fix: codes rounded before their bits are
  taken, comparisons with `gt` and `lt`, the supply as `vsup`, every kept vector made in the const plot
  before the first analysis and written by index.
- **ck rises read in the wrong hold.** Cause: with 2 ns a code, a rise 0.3 ns after the next code's
  select change already moved (run x-pi-tt, codes 35 and 39), and rises drift across the hold's ends as
  the phase grows. Then, with 2.5 ns a code, the rise read fell 1.5-2.0 ns after the change for one code
  and 2.0-2.5 ns for the next: at ss, where pi_mux settles in more than 1.6 ns, the steps alternated
  0.2 / 1.7 LSB over codes 22-47 (DNL 0.81, run p-nom2). Fix: 3 ns a code (whole periods, so every
  code's rise sits alike), the last rise from 2 ns after the change up to the next change.
- **The tap-to-ring sigma ratio is far above design review F4's floor (goal `ring_sigma_ratio`, 0.837
  over 30 seeds, CI run of commit 7a22531: attempt 1).** Cause: the floor assumed a stage's error is
  shared by a tap and its complement; in the runs a delay stage's mismatch shows mostly as a duty error
  (its rise and fall move apart: 12 ps median, 33 ps largest over the 30 seeds), a pattern that holds
  the ring's first spatial harmonic, which the ring passes (model/ring.py: 0.75 for such errors with
  ideal buffers, 0.54 for shared ones). Open.
- **The delay line's duty error under mismatch (pending `dline_duty_mismatch`).** Cause, from runs of
  many lines in one deck with the kit's mismatch (a design run at tt on the tree of commit 7a22531, the line at 0.955 V): at lock the
  stages never switch fully; each is a linear amplifier of DC gain 2.1, so a stage's input offset moves
  its output's rise and fall apart (about 1.15 ps a mV) and every duty error grows by about 1.17 a stage
  after it (11.9 ps fed in: 13.8, 16.1, 19.0, 21.5 ps at t0..t3). With one device group's mismatch
  switched off at a time (same seeds), the input pair's Vt (at L=0.15, where the kit adds a
  short-channel factor of about 1.4) makes some 75 % of the taps' duty-error variance and the load
  resistors 25 %; the tail and varactors none. Tap sigma t0..t3 4.9 / 8.0 / 10.8 / 15.9 ps (48 lines).
  Attempts, none in the product: (a) an RC-degenerated pair (DC gain 0.62, duty passed on at 0.6) took
  90 ps off the ff range at code 127 and left a duty error that settled over ~10 ns from the operating
  point; (b) pair L=0.3, W=5.73 loads, varactor L=3.5: sigma halved, but ss code 0 425.7 ps and ff code
  127 570.3 ps, outside the range; (c) pair L=0.2, W=5.73 L=9.7 loads, varactor W=26.5 L=2: every
  block check at tt, ss and ff holds (range 420.7 / 580.3 ps against 425 / 575, step at the lock under
  3.6 ps, swing, current), tap sigma 3.3 / 5.4 / 7.1 / 10.4 ps (1.5x less), but it halves the range's
  margins at ss code 0 and ff code 127 (to 4.3 / 5.3 ps, where the crossed corners had 10) and moves
  the phase detector's flip 6 ps later at tt (clk_rx's second stage no longer matches the cell). Run
  through the pi bench over the same 30 seeds (a design run on a copy of the tree of commit 7a22531 with (c)): the taps'
  largest duty error 9.1 ps median, 25.5 ps largest (12.2 / 33.1 before), the rising-edge span
  -33.1..+48.8 ps (-41.5..+55.4), INL 1.98 LSB at worst (2.36), and the goal's ratio 0.812 (tap 42.9,
  ring 28.3 ps^2 means): attempt 2 on `ring_sigma_ratio`, not kept, since it moved the goal little and
  spent half the range's margin. A factor of 3 would take the line as a whole: a phase detector that
  weighs both edges, or a duty-cycle correction.
- **ck and ckb lose their half-period under mismatch (pending `ck_duty_mismatch`).** Found when the
  model's lane draws took each lane's ck and ckb phases from a pi-bench seed (design review R10):
  ckb - ck - T/2 runs from -134.3 to +144.0 ps over the 30 seeds at tt (median of each seed's largest
  40 ps) against 1.0 ps with nominal devices, read from the sweep records of the 30-seed pi run of
  commit d5b42bc (`tests/cases/pi_ckb_phase_seeds_tt.csv`). The even and odd slicers then sample at
  different places in their bits, and the model's trained windows fall to 10-19 codes against 18 for
  the nominal lane (`model` bench, lane draws at tt). Cause not traced: it follows the taps' duty error
  loosely (correlation 0.45), and the part common to all 64 codes dominates, which points past the
  ring to `pi_mux`'s shared pair or `cml2cmos`. No fix yet; it goes with the ring's offsets (next
  issue).
- **Attempt 3 on `ring_sigma_ratio`: the taps' DC offsets blocked before the ring (design review R5).**
  Design run first, on a copy of the tree: ideal DC blocks (a VCVS copy of each tap through 10 pF and
  160 Ω to the pair's common mode) at the four buffers' inputs, the pi bench over the 30 seeds with
  its sweep cut after the first hold (run ideal30): tap 53.62, ring 16.04 ps² means, ratio 0.547.
  Split into a shared-delay part and an offset part (fall - rise), the taps carry 26.78 + 26.85 ps²,
  the ring 13.24 + 2.80 ps² (10.73 + 27.31 without the block, CI run of commit 7a22531): the block
  takes the offsets out, and the buffers' own share is the 2.80 ps² of offset and about 5.6 ps² of
  delay error above the ideal-buffer floor. Built: `tap_dcb` (150 fF MIM, 9.3 kΩ to each tap pair's
  own common mode). The same cut bench over the 30 seeds with it (run prod30, before the merge with
  the new dll_pd and clk_rx): tap 92.56, ring 27.94 ps², ratio 0.549; the ring's own error fell from
  38.0 to 27.9 ps², and the taps' rose, since the DLL's lock spread widened (residual -63.7..+71.3 ps,
  against -41.5..+55.4). The whole pi bench over the first 15 seeds with tap_dcb, the lane's dll_pd and
  clk_rx (run vB-out: commit f2a5f04 with the dll_pd of commit 1973413, the same netlists as CI's): ratio 0.49 (tap 93.0, ring 22.4 ps²),
  DNL 0.595 and INL 1.54 LSB at worst, INL 1.54 at sample 15 whose lock half error is +82.2 ps
  (2.36 LSB at +61.9 ps before the block, CI run of commit 2b78f87): with the taps' offsets out of the
  ring, the ring's INL no longer follows the lock error. The 30-seed figure is CI's.
- **The first tap_dcb cut (297 fF, 4.8 kΩ) moved dll_pd's flip about 40 ps.** Cause: a ~6 kΩ AC load
  on the taps cut t3's swing, to which dll_pd is sensitive: nominal lock half error -28.9 / -27.4 /
  -29.7 ps at tt / ss / ff against +9.8 before; a matched dummy load on l0 did not help. Fix: 150 fF
  and 9.3 kΩ (-11 ps with the old dll_pd; -2.8 / -6.2 / -5.4 ps with the new one, runs
  /work/runs/s7/merged/pi_<corner>). The runs of the first cut were overwritten; these figures are
  from their logs.
- **The buffers' DC read 1.4-6 mV with ideal blocks.** Cause: ngspice's `meas avg` ends its window on
  the next time point, which adds mV of the 0.4 V swing, and the operating point still puts the taps
  at the line's DC gain times its offsets. Fix: the DC from the running integral (`integ` and
  `find at=`), read 8.5 τ after the clock starts: seed 1's gate DC -8.4 mV at 4 ns, -0.017 mV at
  14 ns.
- **The far-end clock drivers at vdd/2 left the clock deck's operating point stuck** until the bench's
  20-minute limit. Fix: both legs rest low before the first edge (the pads' ideal sources in the pi
  and latency decks rest at vdd/2).
- **pi_ring's buffers as an inner subcircuit.** LVS matched, but the extraction names the tail net
  `xb0_s` where the schematic gives `xb0.s`, so the lane clock deck's probe of the tail failed. Kept
  flat (pending `pi_ring_buffer_subckt`).
- **ck's duty error under mismatch does not come from the taps' offsets.** With the ideal DC blocks
  (run ideal30) ckb - ck - T/2 at code 4 has rms 45.3 ps over the 30 seeds against 44.1 before, seed by
  seed correlation 0.99 (pending `ck_duty_mismatch`).
- **The pi bench ran past its 10-minute time-out in the CI run of commit d2e58f8 (exit 2, 4790 s).**
  Cause: 326-476 CPU-s a run, and with the machine full the last nine seeds and the three nominal
  corners passed 10 minutes of wall time; pi_dnl_pvt and the goal then had no figure, and the
  mux_row_swap fault could catch nothing. Fix: the time-out is 25 minutes (the bench's CPU stays
  pending `pi_bench_cpu`); the flow's (1131 CPU-s in the same run) and the model's (624-760) are 30.

- **The mux's selected member loaded the ring three times what pair mode allows (design review D2).**
  Cause: level-1 pass gates W=2 and level-2 W=4 put 17.3 fF on each member node and 37.1 fF on n(c)
  (b_mux at tt, run bmux_base of the mux helper). Fix: W=0.6 and 1.2: 5.5 / 12.2 fF, the output swing
  0.635 -> 0.534 V pp (run bmux_tt2).
- **With the lighter mux the pi bench's DNL at ss rose from 0.619 to 0.737 LSB** (run build/pi_ss of
  the mux helper). Cause: the routed bus (about 10 kohm into the shared pair's gate) settles with about
  0.27 ns at ss, so steps into even codes read late. Tried: level-2 W doubled (worse); a W=2 pair
  (half the settling, ss swing 0.337 V), not kept. Open (pending `pi_mux_settling`).
- **The lighter mux worsened the clock at ss** (pending `mux_ss_clock`; model bench at ss, run
  build/model_ss of the clock helper: duty error 46.1 ps against 15.0 with the W=2 mux, INL 1.74 LSB,
  42.1 ps of budget left). Cause: the clock deck reads each code's ck and ckb rises 1-2 ns after the code
  change, while the routed bus still carries a decaying differential offset (76 ps off 0.5 ns after a
  change at ss, b_mux), and cml2cmos at ss, a and b slewing on 50 uA copies, turned an input offset into
  2.5 times its duty error (2 mV on a 0.23 V pp sine at 1.448 V: 13.8 ps for 5.5 ps). With the code held
  the error is zero; the mux's smaller swing counts only through that gain, and its common mode is inside
  cml2cmos's range. Fix: pi_mux's shared pair W=4 -> 2 with 2.5 kohm loads (59 ps off, swing 0.400 V pp
  at ss), cml2cmos's tail 100 -> 150 uA with 2:1 copies into a and b (8.8 ps for the same 5.5): model at
  ss 8.4 ps, INL 0.64 LSB, 97.1 ps left, 30 passing codes, narrowest trained window 7 (run
  build/model_ss_a3). Attempts: (1) the same mux with a 200 uA tail, 1:1 copies: 8.4 ps at ss (run
  build/model_ss_a1), but ck's high time +8.2 ps at tt (b_cml2cmos; skew budget 5 ps); (2) with the
  first inverters' nfet 0.84: -0.8 ps at tt, but 52.7 ps at ss 1.71 V -40 C against 27.2 before
  (b_cml2cmos); (3) the fix, 23.3 ps there. b_cml2cmos's input (common mode vdd - 0.15 V, 0.6 V pp) is
  no longer the mux's (vdd - 0.32..0.35 V, 0.40-0.50 V pp): driven by the mux (a design deck, not
  committed: b_mux's ideal ring at 0.079 V into pi_mux and cml2cmos), ck's high time is +1.2 / -7.6 /
  +4.8 / +15.7 ps at tt / ss / ff / ss 1.71 V -40 C (-2.8 / -9.6 / -1.0 / +28.3 before).
- **pair_pi's first transient read two rises in its last window.** Cause: the window ran one period past
  its hold. Fix: the window ends at the hold's end.
- **A decoder slip for the pair fault left the row unmeasured.** Cause: sb0 for s0 stopped ck at codes 3
  mod 8, so the bench read no rise. Replaced by ring nodes n26 and n29 crossed (caught); nodes n28 and
  n29 crossed stay in as a listed miss (DNL 0.989 LSB at tt, inside both bars).
- **pair_pi misses its 3 CPU-min budget** (attempt 1: hold 2T + LSB, each change placed from the last
  track transient's ck rise): 462 / 436 / 501 CPU-s at tt / ss / ff (met later: 166.6 / 158.1 / 158.4 in
  the 8-core run of commit 81a84a2).
- **cml2cmos got 0.26 V pp at ss against the 0.40 V pp floor (design review M2).** Measured at its input,
  one period a code (pi bench, runs /work/runs/swing_base_pi and swing_base_pi_sscold): least 0.411 /
  0.261 / 0.575 / 0.365 V pp at tt / ss / ff / ss 1.71 V -40 C. Cause: the shared pair ran at 150 uA a
  side into 2.5 kohm (gm/Id 5.5, gain 1.55 at ss), behind a routed bus that passed 0.6 of the ring.
  Attempts (design decks at ss, codes 0-7, /work/runs/swing_design): (1) a larger tap_dcb capacitor,
  250 fF with 6 kohm for the same tau: the buffer inputs +5 %, the ring +2 %, cml2cmos +2 % (the ring's
  buffers compress), the tap's load 13 -> 6.6 kohm (the load that moved dll_pd's flip 40 ps): not kept;
  (2) 3.4 kohm loads at 300 uA: 0.350 V pp, the output common mode 0.12 V lower (cml2cmos's tail 0.10 V
  from triode); (3) a W=4 pair: its gate cut the bus to 0.149 V pp; (4) a cross-coupled nfet pair on the
  loads (50 uA): 0.44-0.47 V pp at 1 GHz, but its DC gain came near latching (16-17 against 1.7-1.9 at ff and
  at ss 1.71 V -40 C, 5.0 against 1.6 at ss), so a DC offset at the pair reached cml2cmos 2-6 times as large as the clock:
  not kept. Fix: the same W=2 pair at 50 uA a side into 7.3 kohm (W=0.69 poly, a quarter of the area:
  less output capacitance), the output common mode as before, DC gain 2.9 / 2.6 / 3.1 (tt / ss / ff), and
  level-2 pass gates W=0.6 (0.199 against 0.180 V pp at the pair's gate at ss). pi bench: 0.683 / 0.432 /
  0.973 / 0.578 V pp (runs swing_c3_pi, swing_c3_pi_sscold); 10 mV at the pair's gate moves the ck to ckb
  spacing 44-48 ps at ss against 55-62 (design decks); the mux's tail 0.22 V from triode at ss (0.10).

## Lane integration

- **Transistor lane stopped at 52.5 ns (tt): "timestep too small".** Cause: the same ramp-end stall as in
  the pad deck (it reproduced there at 53.53 ns, 30 ps after a bit boundary, that is at the end of the
  ideal drivers' input ramps). Fix: each ideal PWL edge passes a 10 ps RC before its driver
  (benches/lane_far_end.cir); the reproduced pad deck then ran to its end.
- **Delay-line sweep misread the code for 500 ps (107 against about 80).** Cause: the lane's line deck
  stepped the DAC code every 4 ns, but the DAC settles with a time constant of about 10 ns. Fix: one
  clock path a code side by side in one deck, each DAC at its operating point.

- **The pi bench's deck had not read its first curve code after 5 CPU-min (about 120 CPU-s a whole run
  before).** Cause: the supply ammeters for the energy by block (0 V sources, one a block group) put
  inside lane_line: under KLU the deck took some 60 times the Newton iterations (the latency bench's
  clock deck, which runs the same path: 54010 iterations for 1699 time points of 2 ns, against 873 for
  265 without them). The lane bench's own decks were not hit (its whole-lane deck 290 CPU-s at tt). Fix:
  no ammeter inside lane_line; one on lane_line's supply at the level `lane`, so the line's blocks
  (forwarded-clock pads, clk_rx, delay line, dll_pd, bias, ring buffers) are one energy group in the
  lane bench. The split inside that group was read once from a design run with the ammeters inside
  (the lane bench at tt on the tree of commit bab6edb), not in CI.

- **The partner mux moved a bit's sampling phase** (pair bench at tt with the earlier mux, run
  build/pair_tt of the pair helper, both bits at code 3): +25.6 ps against the single lane, the model's
  margin error 17.2 %. Cause: both muxes' selected members on the same ring nodes. Fix: the lighter
  pi_mux; the model-lane ck difference then 9.3 ps and the margin error 1.4 % (run build/pairm_tt).
  The model's clock curve is still measured with one mux (the pair bench's header says so).
- **The pair's whole-lane deck is 1.46-1.79 times the lane's** against 1.5 (pending `pair_deck_cpu`):
  11591 equations against 6906, a second data path, mux and far end with its trace ladder.
- **pair_pi passed its 20-minute time-out once it ran the pair's own muxes** (`pair_mux`, with the
  energy ammeters inside it; the bench's deck cut to 12 ns: 71200 Newton iterations and 441 rejected
  points against 5201 and 44 with the muxes written into the deck, run /work/runs/s9/speed). Cause: the
  same as the pi bench's earlier stall, 0 V ammeters inside a subcircuit of the clock path under KLU.
  Fix: `pair_mux` has a supply port for each mux and converter, the ammeters sit in `pair`, and
  pair_pi ties the ports to vdd (5201 iterations, 44 rejected, the same cut deck).

## Logic (rtl/, tb/)

- **Deskew could judge words from before the capture edge was chosen again.** Cause (found on reading,
  never seen in simulation): the first deskew counted checker results by the word-clock count after a
  code load, but the checker reports two to three word clocks after the word arrives. Fix: a `take` flag
  travels through the checker with each word; results count in order for the code they belong to.
- **Training at ss failed verification on lane 14 (failure code 6) although every trained code agreed
  with the model.** Cause: the walk from code 63 back to the trained code moves the code every word
  clock, so the capture edge chosen at code 63 is kept until the new choice (2 word clocks after the code
  stops) governs the group loads, 4 ns into that word clock; a word's verdict also rests on the previous
  word and on a marker that may start two words back, so the first judged word at SETTLE = 6 was judged
  on a stale group. Fix: SETTLE = PICK_AT + 5 = 7 (one more settle word a code, 64 word clocks a
  training), and a logic-bench check (`judged_after_edge`) that no judged word rests on a group loaded
  before the lane's last edge change: it read 6 (tt) and 9 (ss) of 33280 words before the fix, 0 after.
- **The logic bench's stand-in ignored each lane's clock delay and divider start state.** Cause: the lane's
  phase was computed while the PI code was still X, and the two-state variable read it as 0, so every
  lane ran at code x 15.625 ps and the random start state of design review F7 was never exercised (this
  hid the hazard above). Fix: the stand-in starts the lane clock once the code is known.
- **A locked DLL that reached a rail in service stopped tracking, silently.** Cause (found on reading,
  while adding the loss-of-lock detector): the range failure (16 updates pinned at a rail) applied after
  lock too, so dll_ctrl went to its failure state and froze its code, with `locked` still high, and
  train_seq reads range failures only in its lock step. Fix: the range failure applies only before a
  run's first lock; after it, a run of 8 updates of one detector sign (at a rail or not) drops `locked`
  and sets the sticky loss flag (LOSTLK, STATUS bit 3), and tracking runs on (logic bench, case
  `lockloss`: lane 9's line beyond the DAC's range and back).

- **Worst-case latency 60.7 UI at tt (limit 64, plan 50), its word-register part 32 UI.** Cause:
  retime_2to1 took the word at the lowest of the offsets 0..15 of its 32-bit history; for one word
  phase in 16 that is offset 0, a word already whole one word clock earlier (at offset 16, outside the
  range), so it waited 16 UI more; and each group passed a group register before the history, one
  clk250 period more for every word. Fix: the captured group goes straight into the history's top
  byte, and the word is taken at offsets 1..16, the newest 16 (the same 4-bit slip, the marker search
  moved with it). The latency bench then read 51.7 UI at tt (a design run of the fix; 60.7 before), word-register part 16 UI; the logic bench unchanged (0 failures of 79 checks).

- **A retrain read the previous run's flags (design review R9 a).** Cause: train_seq read `locked`,
  `fail_lo` and `fail_hi` one word clock after a start, before dll_ctrl cleared them at its restart.
  After a range failure and a repaired line every retrain failed at once with code 1; after DONE a stale
  `locked` started the scan while the DLLs walked up again, and a stale deskew `done` let a one-lane
  retrain skip its scan and end in code 7. Fix: a CLEAR step, answered only when the lane's DLL has
  stopped and every flag is down, and rx_ctrl reads a lane's answer only three word clocks after the
  step that asked for it. Shown on the RTL of commit d5b42bc with the logic bench's `retrain` and
  `lanetrain` cases adapted to its register map (`retrain repaired_trained`: trained 0, failure code 1
  after 4 word clocks; `scan_after_relock`: scan started at word clock 4, 16 DAC codes off the model's);
  both cases pass on the hierarchical logic.
- **A freeze inside the scan hung deskew (R9 b).** Cause: deskew ignored the checker's judgements while
  frozen, so the two already in the checker's pipeline were lost and the code never collected its 32;
  training ended in the scan time-out (code 5 after 3017 word clocks, case `freeze` on the RTL of
  commit d5b42bc). Fix: judgements count whether frozen or not; the freeze holds only new takes, the
  code and the settle count.
- **A loss of lock after the lock step ended training as trained (R9 c).** Cause: train_seq looked at
  the DLLs only in its lock step (case `scanloss` on the RTL of commit d5b42bc: no failure code 2558 word
  clocks after the loss). Fix: a lane taking part in the scan or alignment that loses lock answers a
  failure, and training ends in the new code 8, FAIL_LOCK_LOST (59 word clocks after the loss).
- **One lane could not be retrained under traffic (R9 d).** Cause: one start and one `rx_valid` for all
  lanes: a start restarted every lane (case `lanetrain` on the RTL of commit d5b42bc: 1509 of 3105 words
  of the other fifteen lanes wrong, 3060 without `rx_valid`). Fix: a start or realign may name one lane
  (CTRL bits 5 and 11:8, carried to the lanes on `tsel`), and `rx_valid` is one a lane; the case
  compares 45030 words of the other fifteen lanes across the retrain with none wrong or invalid.

- **A stuck lane and a lane with no passing code at the same clock gave the wrong failure** (branch
  `repair`, the logic bench's `nocode` case, run build/logic of the repair helper): code 9 on lane 11
  where code 4 on lane 6 was due. Cause: the new stuck-lane check ran ahead of "no passing code".
  Fix (branch `repair`, commit 8b3ae6e): failures at one clock are taken in order of failure code;
  run build/logic2 passes (0 of 1304 checks failed).
- **A repaired alignment time-out failed the service step at once** (branch `repair`, case `repair`).
  Cause: the service step's time-out counted from the start of alignment. Fix (commit 8df24b2): it
  counts from its own start.

- **Repair rebuilt (branch `repair2`): a lane taken out came straight back** (case `nocode`: code 9 on
  lane 11 after 42 word clocks, where lane 11 was to be taken out and code 4 on lane 6 was due).
  Cause: the lane left "out of service" at any clear step naming it, and the training's own clear
  step resumed on the clock after STEP_OUT. Fix: only the first clock of a clear step brings a lane
  back; the repair mux clears its mask the same way.
- **The unit taken out was read again as a second failure.** Cause: train_seq read an answer when the
  step and selection of four clocks back equalled the present ones, and a one-clock STEP_OUT between
  two clocks of one step passed unseen, so the answers of the clocks before the map was in force
  counted. Fix: the step and selection must be unchanged over all four clocks back.
- **A lane mended after a stuck run was taken out again** (case `repair`: lane 1's range failure read
  as a second failure, REPAIR 0980: lane 0, code 9, from the run before). Cause: the lane's stuck flag
  is cleared at the first clock of its clear step, and that clock already answered with the last
  run's flag. Fix: a stuck lane answers from the clear step's second clock on.
- **The fault chk_zero_blind was no longer caught** (the CI run of commit 66fb6d9: "no item of
  spec:logic_failures went from pass to fail"). Cause: with repair, `nocode`'s lane stuck at 0 is
  taken out by the clear step's stuck check before any word is judged, so no case leaned on the
  checker counting all-zero words as errors. Fix: case `zeroscan` (repair off): the lane sticks at 0
  once the scan step has started and must end without a passing code (run /work/runs/s9/logic_zs:
  passes; with the fault it ends in code 7 after 3086 word clocks, run /work/runs/s9/logic_cz).

- **CI of commit a6ae8b6 ended in exit 2 with every row met.** Causes: the fault `pair_mux_adjacent`,
  a listed miss with the W=4 shared pair, was caught with the W=2 pair (smallest step -0.013 LSB), so
  its pending row had nothing under it and signoff failed the stale row; and `make signoff` lost the
  pair run's exit code and wall time, because the shell's -e ended the background group at signoff's
  non-zero exit. Fixes: the row removed (commit f544afd; `make pair` on a clean clone then ended in
  SIGNOFF OPEN pair, exit 0), and the group keeps the exit code with `|| prc=$?` (commit 414ec16).

## Logic flow (flow/, benches/flow.py)

- **The retime's quarter period collapsed in the routed block.** Cause: the flow builds one tree a
  clock; clk250q (16 sample flops) came out about 1 ns shorter than clk250 (818 capture flops) at the
  slow corner (0.54 against 1.49 ns mean, clk125 2.54 ns), so the sample of clk250_lane fell on the
  capture edge itself instead of 1 ns after it (the retime's clearance is 0.35 ns each side). Fix:
  flow/post_cts.tcl builds the trees with tighter clustering and a buf_16 root, then puts a chain of
  clock buffers behind clk250's and clk250q's ports until their mean arrivals match clk125's (a design
  run of the flow files of commit 7bc54b8 at slow: clk250 2.389, clk250q 2.245, clk125 2.297 ns; clk250q is only ever
  set early, which eats the 1.15 ns side, never the 0.35 ns one).
- **EST-0104 ("inconsistent parasitics state") stopped the clock-tree step twice.** Fix: each tree edit
  in post_cts.tcl is retried once after a fresh parasitics estimate.
- **No one window on the lanes' input paths held at both corners** (paths 2.8-3.6 times faster at fast
  than at slow). Fix: a window a corner in flow/constraint.sdc, chosen by RX_CORNER when each corner is
  timed alone, and each lane clock's path padded to about 1.0 ns at slow to match the q paths through
  the edge mux.
- **The pad on the lane clock did not hold (design review R2).** The q paths' spread through the edge
  mux took 1.05 of the window's 1.4 ns at slow, and the pad that filled the rest moved by 0.1 ns in
  routing and was shortened by the flow's own timing repair. Fix, in the RTL: the sample flop and both
  capture flops take D straight from the pins and the edge choice is made behind the flops, at no
  added latency, so no data path needs a pad; the lane clock's window is now 0.75 ns wide against
  0.35. The falling-edge capture's setup (0.36 ns at slow) would then eat the whole 0.35 ns side, so
  `rx_lane`'s clk250q tree leads clk250's by 0.4 ns (flow/post_cts.tcl). A lead of 0.5 ns, which
  centres the clearances on paper, gave margins of 0.62 and 0.28 ns at slow in a design run of the
  flow, because the balance leaves the lead up to 0.07 ns longer and the routed lane clock's path is
  about 0.07 ns longer than the q paths'; 0.4 ns gives 0.41 / 0.48 ns at slow / fast (CI, `flow`).
- **The flat flow needed about 65 minutes of wall time (over 150 CPU-min on 4 threads) against the
  architecture's 15 (design review R1).** Pin access ran twice (4.2 min at global routing, 4.3 min in
  detailed routing), and the detailed router's first pass took 36 CPU-min (9.6 min wall) from 20954
  violations. Fix: the logic made hierarchical, `rx_lane` (about 2400 cells) and `rx_ctrl` (about 1260)
  hardened alone, one thread a block, pin access once: 17.0 CPU-min for both in CI (budget 20).
- **The 16-lane assembly (`make flow-top`) stopped in global routing three times** (GRT-0116, overflow
  13369, 3587 and 3025, mostly met1 and met2). Cause: each lane's ports sat far from its lane. Fix:
  every lane's ports on the die's edge beside the lane (commit 3961f42); the later runs routed with
  overflow 0. Its flat timing then stopped twice on script faults in flow/sta_corner.tcl (`get_pins
  -leaf`, which this OpenSTA does not have, and a top-level `return`), both fixed.
- **The assembly's trees were long** (run 6 of `make flow-top`, commit 2c6d1ac: clk250 / clk250q /
  clk125 1.572 / 1.588 / 1.929 ns from the ports to the lanes' pins at slow, budget 1.3; setup slack
  -0.244 ns). Cause: the clock ports on the die's left edge, with about 950 µm of unbuffered wire to
  each tree's root. Fix: the ports in the gap between lanes 3 and 4 (commit 430810a): 1.282 / 1.286 /
  1.612 ns, setup -0.067 ns (run 7). The tree builder's own options (buffer distance, clustering,
  buffer list) made no useful difference in a trial on run 5's placement.
- **The assembly misses timing by small amounts (pending `flow_top_timing`, run 7).** Setup -0.067 ns
  at slow in `rx_ctrl`'s training sequencer (tsel to the service and time-out logic; +0.171 ns with
  `rx_ctrl` hardened alone): at the top its registers spread from 400 to 1230 µm along the channel,
  pulled by the lanes' bus, and the top's repair stopped (RSZ-0062). Hold -0.020 ns at fast inside
  every lane, clk250 to clk125 (the retime's history to its marker search): the stock tree builder
  builds each clock alone, and clk125, which also feeds `rx_ctrl`'s registers, is split and clustered
  one buffer level deeper, so it reaches the lanes 0.28-0.35 ns (slow) and 0.11-0.14 ns (fast) after
  clk250 against the 0.05 ns the lanes were hardened with; its top tree is 1.612 ns against 1.3. Macro
  clustering of 2, 8 and 16 and diameters of 260 and 300 µm did not help. Fixes, not yet run: balance
  the top's clk250 and clk250q to clk125 at the lanes' pins, or build clk125's tree to the lanes apart
  from `rx_ctrl`'s; keep `rx_ctrl`'s logic together (a placement region or a third hardened block) or
  add a register stage in tsel's decode.

- **rx_ctrl with lane repair did not route cleanly** (the flow bench on branch `repair`, commit
  f7b5661, run build/flow of the repair helper): at 17 lanes (147 pins, per-lane failure codes) its
  detailed router stayed at 10 met3 spacing violations from the 7th to the 11th iteration and was
  stopped at 26 min; rx_lane routed with 0. At CORE_UTILIZATION 30 (design run build/flow_u30) it
  routed with 0 violations but missed setup by 4.886 ns at the slow corner. Not fixed yet, so lane
  repair is not in this tree (pending `lane_repair`).

- **The seventeen-lane assembly's global placement diverged** (`make flow-top`, branch `repair2`,
  GPL-0305 with routability inflation +120 %). Cause: the repair mux sits between each lane's word
  pins (its outer edge) and rx_top's word ports, but the lanes touched the core's edge, so the mux's
  cells had room only in the channel and every word went round its lane and back. Fix: each row of
  lanes 40 um inside the core (standard-cell rows for the mux beside the word pins), and the top row
  placed right to left so that lane l + 1, which the mux maps into position l, is lane l's neighbour
  (lanes 8 and 9 face each other). Run build/flow-top of that branch: inflation +24.6 %, routed with 0
  violations.
- **The seventeen-lane assembly misses timing** (run build/flow-top of branch `repair2`, commit of
  the floorplan fix). Setup -0.378 ns at slow on the read bus: lane 7's read data through rx_top's
  17-lane OR (buffered across the 2230 um row) into `rx_ctrl`'s read register; hold -0.089 ns at fast
  inside lane 5, clk250 to clk125 in the retime's marker search (clk125 reaches lanes 1-16 0.19-0.23
  ns after clk250 at fast, 0.50-0.56 at slow, and lane 0 0.03 / 0.09 ns before it, against the 0.05
  ns the lanes were hardened with; the 16-lane run's hold miss, larger); clk125's top tree 1.863 ns
  against 1.3. Attempt 1: the read bus's OR registered for each half of the lanes in rx_top (a read
  one word clock longer; logic bench and flow rows unchanged). Run build/flow-top2 routed with 0
  violations and the read bus passes, but setup -0.263 ns at slow inside lane 0, clk250 to clk125
  (the retime's word register: lane 0's clk125 reaches it 0.086 ns before its clk250, on a branch of
  its own) and hold -0.071 ns at fast inside lane 4, clk250 to clk125 (clk125 0.17-0.21 ns after
  clk250 at lanes 1-16, 0.43-0.54 at slow); the top trees 1.371 / 1.303 / 1.927 ns (clk250 / clk250q /
  clk125, slow, late) against 1.3. Both misses are the top's clk125 tree against clk250 at the lanes'
  pins; the fix (the trees balanced at the lanes' pins, or clk125 built to the lanes apart from
  `rx_ctrl`) is not run.

## Layout (pi_ring)

- **Magic's rules refused every ring unit (P+ poly.1a, 72 errors; the kit's KLayout deck passed them).**
  Cause: Magic's generator draws a res_high_po body 0.16 um shorter than its L, and the rule wants the
  body 0.35 um both ways, so L = 0.5 gives 0.34. Fix: L = 0.51, the shortest drawable unit, in the layout
  and the schematic (LVS compares L within 1 %); the unit is 0.6 ohm longer.
- **li spacing errors between guard-ring joins and gate contacts (li.3, li.c2; 400 in Magic, 48 in
  KLayout).** Cause: the joins were placed from the geometry of the two-sided generator cells, but with
  the gate contacted on one side only (topc/botc) the cells are shorter and their diffusion is off
  centre. Fix: positions taken from the cells as generated (pair rows at +-4.83 um).
- **met3 spacing on the input lines (met3.2).** Cause: lines at 0.6 um pitch, and the via2 landings
  stand 0.015 um out of a 0.3 um line. Fix: 0.7 um pitch (the lines went later, see the last item).
- **LVS: 36 nfet groups in the layout against 24 in the schematic.** Cause: the input pair's two source
  strips reached the tail on two met2 columns that nothing joined, so each buffer's s node was two
  nets. Fix: the columns joined above and below the tail.
- **signoff found no cell pi_ring in the first GDS.** Cause: saving the .mag under a path renamed the
  top cell to that path. Fix: the script writes the GDS only.
- **Extracted ring INL 0.72 LSB at tt (DNL 0.38) against 0.29 on the schematic.** Cause: node risers on
  met2 crossed the heads of other rows (about 0.5 fF each into nodes far away in phase), the n0 and n32
  links ran side by side over 40 um (3.9 fF between complements), and buffer taps 90 degrees apart ran
  close; with the couplings between nodes more than two steps apart (all but n0-n32) turned into
  capacitance to vss in the extracted netlist, the INL fell to 0.41 LSB. The eight input lines, the channel's full width at 0.7 um pitch, also coupled 10.5 fF to
  each other, a load on the delay line's taps that this bench (ideal taps) does not show. Fix: risers on
  met3 (rows A, D) and met4 (rows B, C) over grounded met2 shields where they cross other heads, the end
  links outside the rows with a grounded line between n0 and n32, input pins on met4 at each buffer.
  Couplings between nodes more than two steps apart fell from 38.6 to 15.6 fF; INL 0.55 and DNL 0.35
  LSB at tt (DNL 0.38 / 0.35 / 0.34 at ss / tt / ff). What remains is mostly the taps' larger
  capacitance and the couplings between neighbours.

## Latency bench (benches/latency.py, tb/latency_tb.sv)

- **The harness took 220 s to elaborate in Icarus.** Cause: one retime_2to1 per row, 4096 instances in
  one generate loop; Icarus's elaboration grew faster than the count (0.2 s for 128, 1.8 s for 512).
  Fix: 256 instances run the rows in rounds of a whole number of word clocks, each round reset and
  aligned again: about 10 CPU-s in all.
- **Rows after the first round ran on stale lanes (X words).** Cause: each instance's loops compared
  their times with the round's start as a shared variable, which the next round had already moved, so
  a loop ran on past its round and missed the next start. Fix: each loop keeps its round's start.
- **The data path's five instances side by side cost 285 CPU-s for 22 ns.** Cause: 12050 equations, and
  each instance's clock edges set time points for all (281 points a ns against 153 for one). Fix: one
  deck an instance, two at a time, 13 ns each (one group read): about 12 CPU-s a deck.
- **A q position never changed in a data deck.** Cause: the pad pattern's first eight PRBS7 bits are
  1111 1110, so few bits changed between groups. Fix: PRBS7's bits 24..31 (0101 0001) and their
  complement in turn, so every q_k changes at every load. At codes whose sampling edge lies in the
  pad's transition some q_k still do not change: the decisions there go either way (printed as
  join_bit_mismatches by code), and the delays are averaged over the decks where q_k did change.
- **Fitting the bit assignment's delay to the data decks' bits gave -125 ps.** Cause: the fit was made
  on decisions taken inside the pad's transition (codes 48-50 at tt, 8-46 ps from the bit edge), which
  follow no fixed delay. Fix: the assignment uses the measured pad-to-din delay; the mismatches stay
  printed. (Attempt not kept.)
- **The clock deck ran about 40 times slower (38 CPU-s a simulated ns).** Cause: the supply ammeters
  (0 V sources) added to lane_line in spice/lane.spice under KLU: 54010 Newton iterations for 1699
  time points of 2 ns of the pi bench's deck, against 873 for 265 with Sparse or without the ammeters
  (a design run of the pi deck with the ammeters); the pi bench's own deck is hit alike. Fix here: the two decks with lane_line
  run Sparse 1.3 (`.options sparse`, 120 CPU-s for the clock deck at tt against 92 with KLU before the
  ammeters); the fault is reported for spice/lane.spice.
- **No pad-to-q time at the eye-centre code at ss (q0 and q7 did not change).** Cause: with one group
  read a deck, the group before it held the slicers' state from before ck started, which may equal the
  group's bits. Fix: two groups read (16.2 ns a deck), changes taken on the second only.

- **In CI the latency bench was stopped at its 10 minutes at every corner (commit d962da6's run, not
  completed).** Cause: under CI's load (eight mismatch samples of the pi bench, the lane decks and a
  leftover flow run of an aborted CI beside it) its clock deck alone ran past 10 minutes of wall time;
  its 245 CPU-s at tt (a design run) had been measured on a quieter machine. Fix: 20 minutes for the
  bench; the flow bench held to its budget (5 minutes) so that CI's wall time stays near its aim.

## Logic timing at the slow Liberty corner (rtl/)

- **Setup paths at the slow Liberty corner (ss, 100 C, 1.60 V, 5 % late derate) missed by up to 3.2 ns
  at the floorplan, and the flow's repair left -2.1 to -2.5 ns.** Causes, each one word clock of logic
  too long: dll_ctrl's lock window compared the code's next value (+-1 or +8, chosen by the phase
  detector's sign that clock) with the window's absolute ends and fed the lock and loss-of-lock
  decisions in the same clock (-2.8 ns at the floorplan); deskew's window search counted the run and
  compared it with the best run in one clock (-3.2 ns), and its walk's `moving` came from a
  subtraction's carry chain into the scan's next target (-3.0 ns); retime_2to1's marker search ran from
  hist (clk250) to slip (clk125) in one clk250 period, 4 ns (-2.6 ns); the register port's address
  decode and read multiplexer ran from inputs that arrive half a word clock late (-0.9 ns). Fixes:
  dll_ctrl moves the code at the update and takes the window, lock and loss run one word clock later
  from the registered step and sign, with the window kept relative to its lowest code (two-bit logic);
  deskew's search is a three-stage pipeline, the centre takes two clocks (three word clocks more a
  training) and `moving` is an equality test; retime_2to1 registers the marker's two 8-bit halves at
  each offset on clk125 and searches them in the next word clock (slip moves one word clock later; the
  word path's cycle count is unchanged); regs registers the port's inputs (a write takes effect one
  clock later, a read returns two clocks after the address) and the clk250 status bit edge_fall.
  Attempt not kept: retime's whole 16-bit compares registered on clk125 still missed by 1.9 ns (three
  to four levels of wide ORs at about 1 ns each at ss), so the compare was split into halves. Left:
  rx_top's combinational outputs dac_code (the manual mux into 50 fF, -1.0 ns) and rx_valid (-0.03 ns)
  behind `manual`'s unbuffered fanout, for the flow's repair or a register in rx_top.
- **At ss one pair next to a capture-edge flip was run with one choice only.** Cause: its lane clock
  rose within 1 ps of clk250q, the nominal row's flop took the edge as high in Icarus (equal times),
  and the single copy, moved to the side the bench's arithmetic called high, took the same choice.
  Fix: two copies a pair, clk250q 20 ps either side of the lane clock's edge; the bench prints how
  many copied rows saw both choices.

## Sign-off CPU (issue "Sign-off within 200 CPU-minutes")

- **CI's CPU times were two to three times a quiet run's.** Cause: more processes than cores. `make
  test` ran the lane's configuration on 6 cores and the pair's on 2, but the model, lane and pair
  benches ran two ngspice at once, the latency bench two data decks and the logic bench two Icarus
  runs, each counted by signoff as one core; each run's own CPU time grows with its neighbours. The
  same benches alone on this machine (`signoff sim signoff/lane.toml BENCH --corner tt`), against the
  CI run of commit a6ae8b6:

  | Run | Alone, CPU-s | Beside others, CPU-s | CI run of commit a6ae8b6, CPU-s |
  |---|---|---|---|
  | `pi` at tt, nominal | 98.3 | 102-106 (8 copies on 8 cores); 117-123 (16 copies) | 151-239 (the 33 runs) |
  | `pi` at tt, seeds 1, 2 | 96.4, 97.1 | | |
  | `lane` at tt (its whole-lane deck) | 289.7 (135.4) | 426-445 (194-210): 8 copies, each with its two block decks at once, beside other work | 810.5 (408) |
  | `model` at tt | 167.7 | | 392.8 |
  | `logic` | 154.7 | | 354.0 |

  Fix: every bench runs one simulator at a time under `make test` (BENCH_JOBS=1, benches/deck.py),
  so that signoff's count of cores is the count of processes, and the cores follow nproc.
- **The ring bench stepped at 1 ps.** Cause: `.tran 1p` in benches/ring.sp, 73-85 CPU-s a corner.
  Fix: 5 ps. The 64 node phases move at most 0.021 / 0.015 / 0.021 ps at tt / ss / ff, ring_dnl
  0.33498 / 0.35614 / 0.32851 LSB against 0.33498 / 0.35607 / 0.32832, inl at most 0.0005 LSB
  apart, the two-mux copy's dnl2 and inl2 at most 0.0002 LSB apart; 17-24 CPU-s a corner
  (`signoff sim signoff/ring.toml ring --corner tt,ss,ff -j 3`, the deck with `print ph` added, at
  1 ps and at 5 ps).
- **The mux and select-bus faults reran whole clock-path transients, and one of them crashed the
  bench.** Cause: the four pair faults (`pair_mux_nodes`, `pair_mux_adjacent`, `pair_select_bits`,
  `pair_select_crossed`) reran `pair_pi` at three corners (its three corners 14.4 CPU-min in CI-18, so
  about 57 for the four) and `mux_row_swap` reran `pi` at three corners; under `pair_select_crossed` the clock read as
  bit b's stood still and `pair_pi` stopped, a crash and no catch (a listed miss). Fix: one short bench,
  `benches/mux_select.py` (`mux_select`, and `pair_select` in pair mode): the 64 ring nodes ideal DC
  sources at vdd − 0.45 + i · 5 mV, one operating point a code (in pair mode the two bits at different
  codes, c and c + 23, then the other way round), xp and xn decoded to the nearest node level, and
  the signs of outp − outn and ck − ckb. Rows `pi_mux_select` (lane) and `pair_mux_select` (pair), max
  0; the five faults rerun them. Runs (`signoff sim signoff/lane.toml mux_select --corner tt,ss,ff
  --out /work/runs/mux/clean_mux`, the same for `signoff/pair.toml pair_select` into clean_pair; each
  fault in a copy of the tree with `patch -p1` applied, into fault_NAME):

  | Run | wrong (tt / ss / ff) | reads | CPU-s (tt / ss / ff) |
  |---|---|---|---|
  | `mux_select`, clean | 0 / 0 / 0 | 64 | 1.7 / 1.9 / 5.4 |
  | `pair_select`, clean | 0 / 0 / 0 | 256 | 8.5 / 7.1 / 25.0 |
  | `mux_row_swap` (`mux_select`) | 4 / 4 / 4 | 64 | 1.8 / 1.8 / 5.6 |
  | `pair_mux_nodes` (`pair_select`) | 16 / 16 / 16 | 256 | 7.6 / 7.4 / 24.3 |
  | `pair_mux_adjacent` (`pair_select`) | 16 / 16 / 16 | 256 | 7.7 / 6.9 / 22.9 |
  | `pair_select_bits` (`pair_select`) | 64 / 64 / 64 | 256 | 7.0 / 6.9 / 24.2 |
  | `pair_select_crossed` (`pair_select`) | 256 / 256 / 256 | 256 | 8.3 / 7.7 / 24.6 |

  The largest decoded-level error 0.034 / 0.040 / 0.029 mV at tt / ss / ff (a read more than 1.25
  mV from every level counts as wrong). signoff's faults check itself was not run.
- **The first ff run of the select bench failed on a read that was printed.** Cause: ngspice's notes
  on gmin stepping (stderr, unbuffered) landed inside the printed lines of the log (stdout), so a
  read and an analysis count were broken (runs clean_mux and clean_pair at ff, first try). Fix: an
  operating-point deck's stderr goes to its own file (deck.py), which the error check still reads.
- **The pair's select deck cost 25 CPU-s at tt and 116 at ff.** Causes: each operating point's plot
  was kept (about 15 of the 22 CPU-s at tt in a design run), and at ff, −40 °C, Newton from zero fails
  at every code, so ngspice went through gmin stepping (162080 iterations). Fix: `destroy all` after
  each code's reads, and `gminsteps=0`, source stepping alone: 29154 iterations, levels within 0.3 µV
  of the gmin-stepping run; 25.0 CPU-s at ff.
- **The pi bench held each PI code 3 ns (its sweep 206.5 ns of the whole clock path) and walked its DLL
  from four curve codes.** Fix: each code change placed from the last walk transient's ck rise (the
  placing pair_pi had, now one Schedule in benches/pi.py that pair_pi imports), odd codes held 2T + LSB
  and read 1.9 ns after their change, even codes held 3T + LSB and read a period later (the sweep 180.6
  ns); the walk from two curve codes (24, 120) by secant steps toward T/2, then galloping and halving to
  the same pair: 5-8 transients of 4.5 ns against 8-9. 11-17 % fewer time points and Newton iterations a
  run. Attempts: (1) every code 2T + LSB, read 1.95 ns after its change: at ss a change into an even
  code is not settled then, 0.46 ps early on average and 0.72 at most against the rise 4 ns later
  (design run /work/runs/pi/exp_long_ss, every code held 6T + LSB); that run's INL moved 0.036 LSB from
  the 3 ns sweep (design run /work/runs/pi/new1_pi_ss). (2) Odd codes at 1.95 ns: the placing misses by
  -17..+46 ps over three seeds at tt (its walk transient reads ck before tap_dcb settles) and INL adds
  to that, which left 20 ps before the next change at seed 3 (design runs /work/runs/pi/new_pi_*). (3)
  Odd codes at 1.8 ns: codes 29 and 61 read 0.36 and 0.41 ps early at ss (a design run of commit f394b89
  against exp_long_ss; its folder was reused for the final runs). The window from 1.4 ns to the next
  change holds pair_pi's fault pair_select_bits (steps of 8 LSB); a window of 0.1 ns either side of the
  read turns that catch into a crash.
- **ckb's rise next to the read ck rise cannot be read settled in a 2T + LSB hold** (it falls T/2 from
  the read rise, into the next code or before ck has settled). Fix: it is read at the 3T + LSB holds,
  T/2 before ck's later rise: in pi at every even code and odd codes 9, 27, 45, 63 (35 codes after the
  first), in pair_pi at nine codes every 7th (8, 15 .. 57, 0) held 3T + LSB. pair_pi keeps its reads at
  1.8 ns (as before, its cost about unchanged): at ss its even codes there are 0.30 ps late on average,
  0.57 at most (design run /work/runs/pi/exp_long_pairpi_ss); holding them a period longer would add 31
  ns to its sweep.

Old (commit b525f4a) against new (branch pi-holds, commit e79f912), each pair of runs side by side on
the loaded machine, so CPU-s move by about 20 % with the load (ms a Newton iteration 1.15-1.65 for the
same pi deck); time points do not. Made by `signoff sim signoff/lane.toml pi --corner C --samples 0
--out /work/runs/pi/fin_{old,new}_pi_C` (C = tt, ss, ff), `signoff sim signoff/lane.toml pi --corner tt
--samples 3 -j 3 --out /work/runs/pi/fin_{old,new}_pi_mm` (seeds 1-3; the old one after the new) and
`signoff sim signoff/pair.toml pair_pi --corner C --out /work/runs/pi/fin_{old,new}_pairpi_C`, the old
ones on a copy of commit b525f4a (git archive, make layout). Largest ck move: the largest difference of
a code's ck phase, old against new (pi_phases.csv, pair_pi_phases.csv).

| Run | DNL old / new (LSB) | INL old / new (LSB) | monotonic | lock code | largest ck move (ps) | CPU-s old / new | time points old / new | ck_spacing_ps |
|---|---|---|---|---|---|---|---|---|
| `pi` tt | 0.3296 / 0.3380 | 0.5071 / 0.5036 | 1 / 1 | 77 / 77 | 0.23 (code 47) | 120.5 / 113.3 | 30548 / 25994 | 0.37 |
| `pi` ss | 0.4783 / 0.4550 | 0.7124 / 0.7131 | 1 / 1 | 47 / 47 | 0.68 (code 24) | 132.3 / 114.7 | 30319 / 25877 | 0.28 |
| `pi` ff | 0.2750 / 0.2784 | 0.4277 / 0.4221 | 1 / 1 | 99 / 99 | 0.24 (code 25) | 143.7 / 126.5 | 29873 / 25624 | 0.45 |
| `pi` tt seed 1 | 0.6185 / 0.6276 | 1.1342 / 1.1331 | 1 / 1 | 75 / 75 | 0.17 (code 15) | 131.5 / 147.5 | 30594 / 27127 | 89.98 |
| `pi` tt seed 2 | 0.4146 / 0.4182 | 0.5350 / 0.5400 | 1 / 1 | 74 / 74 | 0.29 (code 50) | 148.9 / 154.3 | 30927 / 27064 | 81.04 |
| `pi` tt seed 3 | 0.7112 / 0.7065 | 0.7892 / 0.7899 | 1 / 1 | 82 / 82 | 0.21 (code 53) | 138.8 / 139.5 | 30600 / 25369 | 47.48 |
| `pair_pi` tt | 0.3775 / 0.3775 | 0.4869 / 0.4868 | 1 / 1 | 77 / 77 | 0.10 (code 48) | 187.7 / 204.3 | 21519 / 21765 | 0.25 |
| `pair_pi` ss | 0.4998 / 0.5055 | 0.6492 / 0.6472 | 1 / 1 | 47 / 47 | 0.19 (code 56) | 226.9 / 181.8 | 20841 / 21652 | 0.38 |
| `pair_pi` ff | 0.3130 / 0.3133 | 0.4113 / 0.4088 | 1 / 1 | 99 / 99 | 0.12 (code 26) | 270.6 / 251.6 | 22395 / 21575 | 0.40 |

- **The issue's bars missed at pi ss: DNL 0.023 LSB below the old (bar 0.02) and code 24 0.68 ps from it
  (bar 0.3).** Cause: the old read there, 2.0 ns after the change, was 0.63 ps early; against the 6T +
  LSB run's rise 5.95 ns after each change the old reads are within 0.63 ps (rms 0.15), the new within
  0.20 (rms 0.08), and DNL / INL are 0.4494 / 0.7164 there, 0.4783 / 0.7124 old, 0.4550 / 0.7131 new. At
  tt the old and the new reads are both within 0.16-0.28 ps of that run (nominal and the three seeds,
  design run /work/runs/pi/exp_long_mm), the floor of reading one crossing. Not met as stated.
- The latency bench keeps its own 3 ns schedule (four edges a code); with the shorter walk its figures
  are unchanged, latency_ui 50.988 UI and every line of its clock step's phases.csv the same (runs
  /work/runs/pi/old_latency_tt and fin_new_latency_tt), its clock deck 17339 time points against 18500.
- The pi benches under three of the mux faults' patches, at tt only (design runs /work/runs/pi/fault3_*
  of commit e79f912, fault2_pair_select_crossed_tt of commit 61797cb, whose pair_pi reads differ only
  at its nine long codes): mux_row_swap reads pi DNL 1.086 LSB, non-monotonic; pair_select_bits
  pair_pi DNL 16.4 LSB; pair_select_crossed still stops pair_pi at code 30. In signoff these faults
  now rerun the select benches (above), not pi and pair_pi. ss and ff not run.
- **The flow bench failed under the new make test.** Cause: make test runs its parts with `make -k -j 3
  --output-sync`, and signoff passed MAKEFLAGS on to the flow bench, whose own make of the stock flow
  then ran its steps in parallel and stopped ("No rule to make target ... 2_1_floorplan.sdc"; the
  8-core run of commit e72d3d4 on a clean clone, and again by `MAKEFLAGS="-k -j3 -Otarget" signoff sim
  signoff/lane.toml flow`). Fix: the signoff runs start with make's variables removed (SIGNOFF_ENV in
  the Makefile).
- **CPU times move with the host's load, not only with this machine's.** The same pi deck at tt
  (nominal, about 107 time points a ns) took 0.34 CPU-s a simulated ns at 00:59 with eight copies on
  the eight cores, and 0.52 at 04:05 alone on core 6 while two runs used cores 0 and 1 and five cores
  were idle (`signoff sim signoff/lane.toml pi --corner tt --samples 0`, runs /work/runs/cont8_* and
  probe_c6); the kernel counted no steal time. The whole-lane deck at tt took 135 CPU-s alone at 01:00
  and 314 in the 2-core run (`taskset -c 0,1 bash .ci/run`) at 03:57, with the same 179 time points a
  ns. A CPU-minute figure of this project is a figure of its run, and the CI budget rows name theirs.
- **The lane, model and pair benches each measured the same blocks at every corner, and the DAC-span
  fault reran the model bench at three corners.** In the 8-core run of commit e72d3d4 the model's three
  runs took 16.5 CPU-min (all but about 1 in its block decks), the fault's three 16.1, the lane's and
  the pair's block decks about 15 each, and the fault's model runs on two cores were the lane's last
  664 s. Fix: the first of them at a corner measures the blocks and files its printout and
  measure.json, keyed by a digest of every file the decks read, the corner's header and blocks; the
  others at that corner take them (`benches/blocks.py`, measure_blocks; `make test` shares one folder
  between the lane's and the pair's configurations, a lone signoff run keeps its own). The model's
  three runs then took 1.1 CPU-min and the pair's 29.0 against 53.2; in a design run of `signoff sim
  signoff/lane.toml lane model --corner tt -j 2` (run /work/runs/share_tt, both started at once, the
  model bench waiting on the lane's lock) the model read the same measure.json to the bit and the same
  train_word_clocks, 2985. The fault now targets a new model row, `dll_lock_range` (`benches/dll.py`):
  the delay-line deck alone, then the model's DLL on the line shifted by the lane draws' extremes; the
  clean tree 0 lines without lock (lock codes 84 / 78 / 73 at tt), the patched one 3 of 3 (the line
  284-286 ps at every code; runs /work/runs/dll_tt and fdac_tt), 2.3 CPU-min for the fault's three
  runs in CI.
- **The pair's configuration waited on two cores.** With the pair's 2 cores of 8 its three pair runs
  could not start together (2437 s against the lane's 2353 in the run of commit e72d3d4). Fix: its
  share from the CPU table, 0.33 (3 of 8), and the lane's one core more than its share, since the
  ring's run and the tests hold a core each only for the first minutes. The 8-core run of commit
  81a84a2: the lane's run 1578 s on 6 cores, the pair's 1370 s on 3 (its benches waited about 5 min on
  the lane's block measurements), 1589 s in all, 167.8 CPU-min.
- **The same deck's CPU time tripled with the host.** The lane's whole-lane deck at tt took 135.4 CPU-s
  alone at 01:00 and 404.3 at 05:55 beside one other run (13617 time points in both, the same Newton
  iterations; runs /work/runs/base_lane_tt and share_tt); the shift deck, 12.1 and 13.9 CPU-s alone at
  the two hours. Larger decks move the most. The CI budget rows therefore name the run that made them.
- **Two cores took about 117 minutes (commit 40fecdb).** With the shared block measurements, the
  `dll` fault bench and the model runs down to training, the same `.ci/run` on a clean clone of commit
  81a84a2 under `taskset -c 0,1` took 4823 s (80.4 min), 156.7 CPU-min: the lane's run 3479 s, then
  the pair's 1333 s, whose pair benches took the lane's measurements. Three helpers' design runs were on
  cores 2-7 at the time.
