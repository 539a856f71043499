* dll_pd (behavioural view): bang-bang phase detector, an ideal master-slave sampler.
* Same name and ports as spice/dll_pd.spice; used only while the lane is closed on behavioural blocks.
*
* Equations:  at each rising edge of ref (refp-refn rising through zero):
*                 late = vdd if (fbp - fbn) < 0 at that instant (fb has not yet risen: line too slow)
*                 late = 0   otherwise                         (fb rose first: line too fast)
*             late holds until the next rising edge of ref; static offset 0; ref->late 100 ps (RC).
* The master switch tracks the decision while ref is low and opens on the rising edge; the slave
* passes the master while ref is high.
.subckt dll_pd refp refn fbp fbn late vdd vss
Cref  refp vss 5f                    $ input capacitance estimates
Crfn  refn vss 5f
Cfbp  fbp  vss 5f
Cfbn  fbn  vss 5f
Bdec  dec vss V = 0.5*(1 - tanh((v(fbp)-v(fbn))/0.1m))  $ 1 when fb is still low
Bck   ckc vss V = v(refp) - v(refn)
Smst  dec m   vss ckc  sw_pd         $ master: closed while ref low
Cm    m   vss 1f
Bmb   mb  vss V = v(m)
Sslv  mb  s   ckc vss  sw_pd         $ slave: closed while ref high
Cs    s   vss 1f
Bsd   sd  vss V = v(s)
Re    sd  se  100k                   $ 100 ps output RC
Ce    se  vss 1f
Blate late vss V = v(vss) + (v(vdd)-v(vss))*min(max(v(se),0),1)
Idd   vdd vss 0.53m                $ supply current of the transistor block (dll_pd bench, tt)
.model sw_pd sw(vt=0 vh=1m ron=1k roff=1e13)
.ends dll_pd
