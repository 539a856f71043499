* slicer (behavioural view): a clocked comparator with an ideal sampling instant.
* Same name and ports as spice/slicer.spice; used only while the lane is closed on behavioural blocks.
*
* Equations:  at each rising edge of clk (clk crossing (vdd+vss)/2), d = [v(inp) > v(inm)];
*             q = d, qb = not d, after clk->q; q and qb hold while clk is low (the SR latch) and
*             until the next rising edge.
* Built as an ideal master-slave sampler on a normalised decision (0..1): the master switch tracks
* while clk is low and opens on the rising edge, the slave passes the master while clk is high.
* The held decision goes through an ideal delay line (matched T line) and a 20 ps RC edge, then is
* scaled to the supplies. clk->q = tdl + 0.69*20 ps = 120 ps (parameter tcq); the transistor slicer
* gives 83..162 ps at tt (b_slicer: 400 mV and 10 mV overdrive, both polarities). Input load: the
* transistor view's mean input capacitance, so the pad sees about the same load in both views.
.subckt slicer inp inm clk q qb vdd vss tcq=120p
Cinp  inp vss 13f                 $ input capacitance, the transistor view's mean of 8 fF (reset)
Cinm  inm vss 13f                 $ and 18.5 fF (evaluating), .ac at tt
Bdec  dec vss V = 0.5*(1 + tanh((v(inp)-v(inm))/5m))     $ normalised decision, 5 mV wide (narrower stalls the time step)
Bck   ckc vss V = v(clk) - 0.5*(v(vdd)+v(vss))             $ clock referred to mid-supply
Smst  dec m   vss ckc  sw_slc     $ master: closed while clk below mid-supply
Cm    m   vss 1f
Bmb   mb  vss V = v(m)
Sslv  mb  s   ckc vss  sw_slc     $ slave: closed while clk above mid-supply
Cs    s   vss 1f
Bsd   sd  vss V = v(s)
Rsrc  sd  tla 50                  $ matched ideal delay: 50 ohm source, T line, 50 ohm load
Tdl   tla vss tlb vss Z0=50 TD={tcq-14p}
Rld   tlb vss 50
Bx    x   vss V = 2*v(tlb)
Re    x   xe  20k                 $ 20 ps output edge
Ce    xe  vss 1f
Bq    q   vss V = v(vss) + (v(vdd)-v(vss))*min(max(v(xe),0),1)
Bqb   qb  vss V = v(vss) + (v(vdd)-v(vss))*(1-min(max(v(xe),0),1))
.model sw_slc sw(vt=0 vh=1m ron=1k roff=1e13)
.ends slicer
