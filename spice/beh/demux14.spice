* demux14 (behavioural view): 1:4 demultiplexer of one slicer's stream, ideal flops (XSPICE).
* Same name and ports as spice/demux14.spice; used only while the lane is closed on behavioural blocks.
*
* Equations (k counts rising edges of clk):
*   shift on clk rising:  s0 <- d, s1 <- s0, s2 <- s1, s3 <- s2    (d is the previous decision,
*                         held by the slicer's SR latch, as the shift edge is the slicer's own edge)
*   load on ld rising:    q0 <- s3 (oldest bit of the group, earliest decision), q1 <- s2,
*                         q2 <- s1, q3 <- s0 (newest)
* Delays as the transistor view at tt (bench b_demux): shift flop clk->q 160 ps, ld->q 200 ps.
* Inputs are read at mid-supply (normalised to 0..1 by B sources so the thresholds follow vdd);
* outputs are scaled back to the supplies with 20 ps edges.
.subckt demux14 d clk ld q0 q1 q2 q3 vdd vss
Bdn  dn  vss V = (v(d)  -v(vss))/(v(vdd)-v(vss))
Bcn  cn  vss V = (v(clk)-v(vss))/(v(vdd)-v(vss))
Bln  ln  vss V = (v(ld) -v(vss))/(v(vdd)-v(vss))
Ain  [dn cn ln] [dd cc ll] dmx_adc
* shift register, rising edge of clk
As0  dd cc null null s0 null dmx_sff
As1  s0 cc null null s1 null dmx_sff
As2  s1 cc null null s2 null dmx_sff
As3  s2 cc null null s3 null dmx_sff
* load register, rising edge of ld: q0 oldest ... q3 newest
Al0  s3 ll null null l0 null dmx_lff
Al1  s2 ll null null l1 null dmx_lff
Al2  s1 ll null null l2 null dmx_lff
Al3  s0 ll null null l3 null dmx_lff
Aout [l0 l1 l2 l3] [a0 a1 a2 a3] dmx_dac
Bq0  q0 vss V = v(vss) + (v(vdd)-v(vss))*v(a0)
Bq1  q1 vss V = v(vss) + (v(vdd)-v(vss))*v(a1)
Bq2  q2 vss V = v(vss) + (v(vdd)-v(vss))*v(a2)
Bq3  q3 vss V = v(vss) + (v(vdd)-v(vss))*v(a3)
.model dmx_adc adc_bridge(in_low=0.499 in_high=0.501 rise_delay=1e-12 fall_delay=1e-12)
.model dmx_sff d_dff(clk_delay=160e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model dmx_lff d_dff(clk_delay=200e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model dmx_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20e-12 t_fall=20e-12)
.ends demux14
