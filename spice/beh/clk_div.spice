* clk_div (behavioural view): divide-by-4 of ck with a ck-domain reset synchroniser, ideal flops
* (XSPICE). Same name and ports as spice/clk_div.spice; used only while the lane is closed on
* behavioural blocks.
*
* Equations (on rising edges of ck unless said):
*   synchroniser: r1 <- 1, r2 <- r1; both cleared at once while rstb is low; run = r2
*   Johnson pair: a <- not b, b <- a; both held at 0 while run = 0 (run rises 150 ps after a ck
*                 edge, so the pair first moves on the following ck edge: no runt pulse at release)
*   clk4 = a: period 4 ck periods, 50 % duty, rising 300 ps after a ck rising edge
*   clk4b <- clk4 on rising edges of ckb: clk4 retimed half a ck period later (not its complement),
*                 rising 240 ps after a ckb rising edge (440 ps after clk4)
* Delays as the transistor view at tt (bench b_clkdiv): clk4 300 ps after ck, clk4b 440 ps after
* clk4. Thresholds at mid-supply (normalised by B sources); outputs with 20 ps edges.
.subckt clk_div ck ckb rstb clk4 clk4b vdd vss
Bckn  ckn  vss V = (v(ck)  -v(vss))/(v(vdd)-v(vss))
Bcbn  cbn  vss V = (v(ckb) -v(vss))/(v(vdd)-v(vss))
Brsn  rsn  vss V = 1 - (v(rstb)-v(vss))/(v(vdd)-v(vss))   $ active-high clear = not rstb
Ain   [ckn cbn rsn] [c cb clr] cdv_adc
Ahi   one cdv_one
Ar1   one c  null clr r1 null cdv_ff          $ synchroniser flop 1
Ar2   r1  c  null clr r2 null cdv_ff          $ synchroniser flop 2: run
Ainv  r2 stop cdv_inv                          $ hold the divider while run is low
Aa    nb  c  null stop a nb2 cdv_ffo           $ a <- not b (nb from flop b)
Ab    a   c  null stop b nb  cdv_ffo           $ b <- a
Akb   a   cb null null kb null cdv_ffc         $ clk4b: clk4 retimed on ckb
Aout  [a kb] [x4 x4b] cdv_dac
Bc4   clk4  vss V = v(vss) + (v(vdd)-v(vss))*v(x4)
Bc4b  clk4b vss V = v(vss) + (v(vdd)-v(vss))*v(x4b)
.model cdv_adc adc_bridge(in_low=0.499 in_high=0.501 rise_delay=1e-12 fall_delay=1e-12)
.model cdv_one d_pullup(load=1e-12)
.model cdv_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model cdv_ffo d_dff(clk_delay=300e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model cdv_ffc d_dff(clk_delay=240e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model cdv_ff  d_dff(clk_delay=150e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model cdv_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20e-12 t_fall=20e-12)
.ends clk_div
