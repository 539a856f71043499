* b_dline: the whole delay line against DAC code: bias_gen + clk_rx + 4 cml_dcell + bias_dac + dll_pd.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/bias_gen.spice
.include ../spice/clk_rx.spice
.include ../spice/cml_dcell.spice
.include ../spice/bias_dac.spice
.include ../spice/dll_pd.spice
*
* Stimulus: the 1 GHz forwarded clock, 0..vdd complementary with 100 ps edges, each leg through 50 ohm
* and 200 fF (bench stand-in for the package trace's source and the pad). The DAC code b6..b0 steps
* through every 4th code (0, 4, .., 124, 127), each held 40 ns (vctl settles in ~5 tau of the DAC).
* Loads: each tap output 30 fF (a pi_ring isolation-buffer input) + 10 fF of wiring; stage 3 also
* drives dll_pd, the line input (l0) also drives dll_pd's reference converter.
* Measures, at the end of each code's hold: the line half-period delay d<code> = mean of the rising
* and falling delays from the line input l0 (clk_rx out) to stage 3's output t3 (4 stages), in s;
* steps between listed codes (dstep_min > 0 means monotonic), the code whose delay is nearest
* 500 ps, the clk_rx duty error of l0 at mid-code, late at each code, the first code where late
* reads 1 (where the walk-up acquisition stops) with the delays at it and at the listed code before
* it (the PD's switching point in the line lies between them), ripple on vbn and vctl at mid-code,
* and each block's supply current.
* Separate supplies per block, all at {vdd}.
vdd_bg  vdd_bg  0 {vdd}
vdd_rx  vdd_rx  0 {vdd}
vdd_ln  vdd_ln  0 {vdd}
vdd_dac vdd_dac 0 {vdd}
vdd_pd  vdd_pd  0 {vdd}
vdd_b   vdd_b   0 {vdd}
vsp ckp_s 0 pulse(0 {vdd} 0.2n 100p 100p 400p 1n)
vsn ckn_s 0 pulse({vdd} 0 0.2n 100p 100p 400p 1n)
rsp ckp_s ckp 50
rsn ckn_s ckn 50
cpp ckp 0 200f
cpn ckn 0 200f
xbg  vbn vdd_bg 0 bias_gen
xrx  ckp ckn l0p l0n vbn vdd_rx 0 clk_rx
xd0  l0p l0n t0p t0n vctl vbn vdd_ln 0 cml_dcell
xd1  t0p t0n t1p t1n vctl vbn vdd_ln 0 cml_dcell
xd2  t1p t1n t2p t2n vctl vbn vdd_ln 0 cml_dcell
xd3  t2p t2n t3p t3n vctl vbn vdd_ln 0 cml_dcell
xpd  l0p l0n t3n t3p late vdd_pd 0 dll_pd
xdac b0 b1 b2 b3 b4 b5 b6 vctl vdd_dac 0 bias_dac
* tap loads: 30 fF buffer input + 10 fF wiring on each stage output; 10 fF wiring on the line input
c0p t0p 0 40f
c0n t0n 0 40f
c1p t1p 0 40f
c1n t1n 0 40f
c2p t2p 0 40f
c2n t2n 0 40f
c3p t3p 0 40f
c3n t3n 0 40f
clp l0p 0 10f
cln l0n 0 10f
bl0 l0 0 V = v(l0p) - v(l0n)
bt3 t3 0 V = v(t3p) - v(t3n)
vb0 b0 0 pwl(0 0 1280.000n 0 1280.300n {vdd})
vb1 b1 0 pwl(0 0 1280.000n 0 1280.300n {vdd})
vb2 b2 0 pwl(0 0 40.000n 0 40.300n {vdd} 80.000n {vdd} 80.300n 0 120.000n 0 120.300n {vdd}
+ 160.000n {vdd} 160.300n 0 200.000n 0 200.300n {vdd} 240.000n {vdd} 240.300n 0 280.000n 0
+ 280.300n {vdd} 320.000n {vdd} 320.300n 0 360.000n 0 360.300n {vdd} 400.000n {vdd} 400.300n 0
+ 440.000n 0 440.300n {vdd} 480.000n {vdd} 480.300n 0 520.000n 0 520.300n {vdd} 560.000n {vdd}
+ 560.300n 0 600.000n 0 600.300n {vdd} 640.000n {vdd} 640.300n 0 680.000n 0 680.300n {vdd}
+ 720.000n {vdd} 720.300n 0 760.000n 0 760.300n {vdd} 800.000n {vdd} 800.300n 0 840.000n 0
+ 840.300n {vdd} 880.000n {vdd} 880.300n 0 920.000n 0 920.300n {vdd} 960.000n {vdd} 960.300n 0
+ 1000.000n 0 1000.300n {vdd} 1040.000n {vdd} 1040.300n 0 1080.000n 0 1080.300n {vdd}
+ 1120.000n {vdd} 1120.300n 0 1160.000n 0 1160.300n {vdd} 1200.000n {vdd} 1200.300n 0
+ 1240.000n 0 1240.300n {vdd})
vb3 b3 0 pwl(0 0 80.000n 0 80.300n {vdd} 160.000n {vdd} 160.300n 0 240.000n 0 240.300n {vdd}
+ 320.000n {vdd} 320.300n 0 400.000n 0 400.300n {vdd} 480.000n {vdd} 480.300n 0 560.000n 0
+ 560.300n {vdd} 640.000n {vdd} 640.300n 0 720.000n 0 720.300n {vdd} 800.000n {vdd} 800.300n 0
+ 880.000n 0 880.300n {vdd} 960.000n {vdd} 960.300n 0 1040.000n 0 1040.300n {vdd} 1120.000n
+ {vdd} 1120.300n 0 1200.000n 0 1200.300n {vdd})
vb4 b4 0 pwl(0 0 160.000n 0 160.300n {vdd} 320.000n {vdd} 320.300n 0 480.000n 0 480.300n {vdd}
+ 640.000n {vdd} 640.300n 0 800.000n 0 800.300n {vdd} 960.000n {vdd} 960.300n 0 1120.000n 0
+ 1120.300n {vdd})
vb5 b5 0 pwl(0 0 320.000n 0 320.300n {vdd} 640.000n {vdd} 640.300n 0 960.000n 0 960.300n {vdd})
vb6 b6 0 pwl(0 0 640.000n 0 640.300n {vdd})
.save v(l0) v(t3) v(vctl) v(late) v(vbn) i(vdd_bg) i(vdd_rx) i(vdd_ln) i(vdd_dac) i(vdd_pd)
.tran 5p 1320n
.meas tran dr0 trig v(l0) val=0 td=36.10n rise=1 targ v(t3) val=0 td=36.55n rise=1
.meas tran df0 trig v(l0) val=0 td=36.60n fall=1 targ v(t3) val=0 td=37.05n fall=1
.meas tran d0 param='(dr0+df0)/2'
.meas tran late0 find v(late) at=39.50n
.meas tran vctl0 find v(vctl) at=39.50n
.meas tran dr4 trig v(l0) val=0 td=76.10n rise=1 targ v(t3) val=0 td=76.55n rise=1
.meas tran df4 trig v(l0) val=0 td=76.60n fall=1 targ v(t3) val=0 td=77.05n fall=1
.meas tran d4 param='(dr4+df4)/2'
.meas tran late4 find v(late) at=79.50n
.meas tran vctl4 find v(vctl) at=79.50n
.meas tran dr8 trig v(l0) val=0 td=116.10n rise=1 targ v(t3) val=0 td=116.55n rise=1
.meas tran df8 trig v(l0) val=0 td=116.60n fall=1 targ v(t3) val=0 td=117.05n fall=1
.meas tran d8 param='(dr8+df8)/2'
.meas tran late8 find v(late) at=119.50n
.meas tran vctl8 find v(vctl) at=119.50n
.meas tran dr12 trig v(l0) val=0 td=156.10n rise=1 targ v(t3) val=0 td=156.55n rise=1
.meas tran df12 trig v(l0) val=0 td=156.60n fall=1 targ v(t3) val=0 td=157.05n fall=1
.meas tran d12 param='(dr12+df12)/2'
.meas tran late12 find v(late) at=159.50n
.meas tran vctl12 find v(vctl) at=159.50n
.meas tran dr16 trig v(l0) val=0 td=196.10n rise=1 targ v(t3) val=0 td=196.55n rise=1
.meas tran df16 trig v(l0) val=0 td=196.60n fall=1 targ v(t3) val=0 td=197.05n fall=1
.meas tran d16 param='(dr16+df16)/2'
.meas tran late16 find v(late) at=199.50n
.meas tran vctl16 find v(vctl) at=199.50n
.meas tran dr20 trig v(l0) val=0 td=236.10n rise=1 targ v(t3) val=0 td=236.55n rise=1
.meas tran df20 trig v(l0) val=0 td=236.60n fall=1 targ v(t3) val=0 td=237.05n fall=1
.meas tran d20 param='(dr20+df20)/2'
.meas tran late20 find v(late) at=239.50n
.meas tran vctl20 find v(vctl) at=239.50n
.meas tran dr24 trig v(l0) val=0 td=276.10n rise=1 targ v(t3) val=0 td=276.55n rise=1
.meas tran df24 trig v(l0) val=0 td=276.60n fall=1 targ v(t3) val=0 td=277.05n fall=1
.meas tran d24 param='(dr24+df24)/2'
.meas tran late24 find v(late) at=279.50n
.meas tran vctl24 find v(vctl) at=279.50n
.meas tran dr28 trig v(l0) val=0 td=316.10n rise=1 targ v(t3) val=0 td=316.55n rise=1
.meas tran df28 trig v(l0) val=0 td=316.60n fall=1 targ v(t3) val=0 td=317.05n fall=1
.meas tran d28 param='(dr28+df28)/2'
.meas tran late28 find v(late) at=319.50n
.meas tran vctl28 find v(vctl) at=319.50n
.meas tran dr32 trig v(l0) val=0 td=356.10n rise=1 targ v(t3) val=0 td=356.55n rise=1
.meas tran df32 trig v(l0) val=0 td=356.60n fall=1 targ v(t3) val=0 td=357.05n fall=1
.meas tran d32 param='(dr32+df32)/2'
.meas tran late32 find v(late) at=359.50n
.meas tran vctl32 find v(vctl) at=359.50n
.meas tran dr36 trig v(l0) val=0 td=396.10n rise=1 targ v(t3) val=0 td=396.55n rise=1
.meas tran df36 trig v(l0) val=0 td=396.60n fall=1 targ v(t3) val=0 td=397.05n fall=1
.meas tran d36 param='(dr36+df36)/2'
.meas tran late36 find v(late) at=399.50n
.meas tran vctl36 find v(vctl) at=399.50n
.meas tran dr40 trig v(l0) val=0 td=436.10n rise=1 targ v(t3) val=0 td=436.55n rise=1
.meas tran df40 trig v(l0) val=0 td=436.60n fall=1 targ v(t3) val=0 td=437.05n fall=1
.meas tran d40 param='(dr40+df40)/2'
.meas tran late40 find v(late) at=439.50n
.meas tran vctl40 find v(vctl) at=439.50n
.meas tran dr44 trig v(l0) val=0 td=476.10n rise=1 targ v(t3) val=0 td=476.55n rise=1
.meas tran df44 trig v(l0) val=0 td=476.60n fall=1 targ v(t3) val=0 td=477.05n fall=1
.meas tran d44 param='(dr44+df44)/2'
.meas tran late44 find v(late) at=479.50n
.meas tran vctl44 find v(vctl) at=479.50n
.meas tran dr48 trig v(l0) val=0 td=516.10n rise=1 targ v(t3) val=0 td=516.55n rise=1
.meas tran df48 trig v(l0) val=0 td=516.60n fall=1 targ v(t3) val=0 td=517.05n fall=1
.meas tran d48 param='(dr48+df48)/2'
.meas tran late48 find v(late) at=519.50n
.meas tran vctl48 find v(vctl) at=519.50n
.meas tran dr52 trig v(l0) val=0 td=556.10n rise=1 targ v(t3) val=0 td=556.55n rise=1
.meas tran df52 trig v(l0) val=0 td=556.60n fall=1 targ v(t3) val=0 td=557.05n fall=1
.meas tran d52 param='(dr52+df52)/2'
.meas tran late52 find v(late) at=559.50n
.meas tran vctl52 find v(vctl) at=559.50n
.meas tran dr56 trig v(l0) val=0 td=596.10n rise=1 targ v(t3) val=0 td=596.55n rise=1
.meas tran df56 trig v(l0) val=0 td=596.60n fall=1 targ v(t3) val=0 td=597.05n fall=1
.meas tran d56 param='(dr56+df56)/2'
.meas tran late56 find v(late) at=599.50n
.meas tran vctl56 find v(vctl) at=599.50n
.meas tran dr60 trig v(l0) val=0 td=636.10n rise=1 targ v(t3) val=0 td=636.55n rise=1
.meas tran df60 trig v(l0) val=0 td=636.60n fall=1 targ v(t3) val=0 td=637.05n fall=1
.meas tran d60 param='(dr60+df60)/2'
.meas tran late60 find v(late) at=639.50n
.meas tran vctl60 find v(vctl) at=639.50n
.meas tran dr64 trig v(l0) val=0 td=676.10n rise=1 targ v(t3) val=0 td=676.55n rise=1
.meas tran df64 trig v(l0) val=0 td=676.60n fall=1 targ v(t3) val=0 td=677.05n fall=1
.meas tran d64 param='(dr64+df64)/2'
.meas tran late64 find v(late) at=679.50n
.meas tran vctl64 find v(vctl) at=679.50n
.meas tran dr68 trig v(l0) val=0 td=716.10n rise=1 targ v(t3) val=0 td=716.55n rise=1
.meas tran df68 trig v(l0) val=0 td=716.60n fall=1 targ v(t3) val=0 td=717.05n fall=1
.meas tran d68 param='(dr68+df68)/2'
.meas tran late68 find v(late) at=719.50n
.meas tran vctl68 find v(vctl) at=719.50n
.meas tran dr72 trig v(l0) val=0 td=756.10n rise=1 targ v(t3) val=0 td=756.55n rise=1
.meas tran df72 trig v(l0) val=0 td=756.60n fall=1 targ v(t3) val=0 td=757.05n fall=1
.meas tran d72 param='(dr72+df72)/2'
.meas tran late72 find v(late) at=759.50n
.meas tran vctl72 find v(vctl) at=759.50n
.meas tran dr76 trig v(l0) val=0 td=796.10n rise=1 targ v(t3) val=0 td=796.55n rise=1
.meas tran df76 trig v(l0) val=0 td=796.60n fall=1 targ v(t3) val=0 td=797.05n fall=1
.meas tran d76 param='(dr76+df76)/2'
.meas tran late76 find v(late) at=799.50n
.meas tran vctl76 find v(vctl) at=799.50n
.meas tran dr80 trig v(l0) val=0 td=836.10n rise=1 targ v(t3) val=0 td=836.55n rise=1
.meas tran df80 trig v(l0) val=0 td=836.60n fall=1 targ v(t3) val=0 td=837.05n fall=1
.meas tran d80 param='(dr80+df80)/2'
.meas tran late80 find v(late) at=839.50n
.meas tran vctl80 find v(vctl) at=839.50n
.meas tran dr84 trig v(l0) val=0 td=876.10n rise=1 targ v(t3) val=0 td=876.55n rise=1
.meas tran df84 trig v(l0) val=0 td=876.60n fall=1 targ v(t3) val=0 td=877.05n fall=1
.meas tran d84 param='(dr84+df84)/2'
.meas tran late84 find v(late) at=879.50n
.meas tran vctl84 find v(vctl) at=879.50n
.meas tran dr88 trig v(l0) val=0 td=916.10n rise=1 targ v(t3) val=0 td=916.55n rise=1
.meas tran df88 trig v(l0) val=0 td=916.60n fall=1 targ v(t3) val=0 td=917.05n fall=1
.meas tran d88 param='(dr88+df88)/2'
.meas tran late88 find v(late) at=919.50n
.meas tran vctl88 find v(vctl) at=919.50n
.meas tran dr92 trig v(l0) val=0 td=956.10n rise=1 targ v(t3) val=0 td=956.55n rise=1
.meas tran df92 trig v(l0) val=0 td=956.60n fall=1 targ v(t3) val=0 td=957.05n fall=1
.meas tran d92 param='(dr92+df92)/2'
.meas tran late92 find v(late) at=959.50n
.meas tran vctl92 find v(vctl) at=959.50n
.meas tran dr96 trig v(l0) val=0 td=996.10n rise=1 targ v(t3) val=0 td=996.55n rise=1
.meas tran df96 trig v(l0) val=0 td=996.60n fall=1 targ v(t3) val=0 td=997.05n fall=1
.meas tran d96 param='(dr96+df96)/2'
.meas tran late96 find v(late) at=999.50n
.meas tran vctl96 find v(vctl) at=999.50n
.meas tran dr100 trig v(l0) val=0 td=1036.10n rise=1 targ v(t3) val=0 td=1036.55n rise=1
.meas tran df100 trig v(l0) val=0 td=1036.60n fall=1 targ v(t3) val=0 td=1037.05n fall=1
.meas tran d100 param='(dr100+df100)/2'
.meas tran late100 find v(late) at=1039.50n
.meas tran vctl100 find v(vctl) at=1039.50n
.meas tran dr104 trig v(l0) val=0 td=1076.10n rise=1 targ v(t3) val=0 td=1076.55n rise=1
.meas tran df104 trig v(l0) val=0 td=1076.60n fall=1 targ v(t3) val=0 td=1077.05n fall=1
.meas tran d104 param='(dr104+df104)/2'
.meas tran late104 find v(late) at=1079.50n
.meas tran vctl104 find v(vctl) at=1079.50n
.meas tran dr108 trig v(l0) val=0 td=1116.10n rise=1 targ v(t3) val=0 td=1116.55n rise=1
.meas tran df108 trig v(l0) val=0 td=1116.60n fall=1 targ v(t3) val=0 td=1117.05n fall=1
.meas tran d108 param='(dr108+df108)/2'
.meas tran late108 find v(late) at=1119.50n
.meas tran vctl108 find v(vctl) at=1119.50n
.meas tran dr112 trig v(l0) val=0 td=1156.10n rise=1 targ v(t3) val=0 td=1156.55n rise=1
.meas tran df112 trig v(l0) val=0 td=1156.60n fall=1 targ v(t3) val=0 td=1157.05n fall=1
.meas tran d112 param='(dr112+df112)/2'
.meas tran late112 find v(late) at=1159.50n
.meas tran vctl112 find v(vctl) at=1159.50n
.meas tran dr116 trig v(l0) val=0 td=1196.10n rise=1 targ v(t3) val=0 td=1196.55n rise=1
.meas tran df116 trig v(l0) val=0 td=1196.60n fall=1 targ v(t3) val=0 td=1197.05n fall=1
.meas tran d116 param='(dr116+df116)/2'
.meas tran late116 find v(late) at=1199.50n
.meas tran vctl116 find v(vctl) at=1199.50n
.meas tran dr120 trig v(l0) val=0 td=1236.10n rise=1 targ v(t3) val=0 td=1236.55n rise=1
.meas tran df120 trig v(l0) val=0 td=1236.60n fall=1 targ v(t3) val=0 td=1237.05n fall=1
.meas tran d120 param='(dr120+df120)/2'
.meas tran late120 find v(late) at=1239.50n
.meas tran vctl120 find v(vctl) at=1239.50n
.meas tran dr124 trig v(l0) val=0 td=1276.10n rise=1 targ v(t3) val=0 td=1276.55n rise=1
.meas tran df124 trig v(l0) val=0 td=1276.60n fall=1 targ v(t3) val=0 td=1277.05n fall=1
.meas tran d124 param='(dr124+df124)/2'
.meas tran late124 find v(late) at=1279.50n
.meas tran vctl124 find v(vctl) at=1279.50n
.meas tran dr127 trig v(l0) val=0 td=1316.10n rise=1 targ v(t3) val=0 td=1316.55n rise=1
.meas tran df127 trig v(l0) val=0 td=1316.60n fall=1 targ v(t3) val=0 td=1317.05n fall=1
.meas tran d127 param='(dr127+df127)/2'
.meas tran late127 find v(late) at=1319.50n
.meas tran vctl127 find v(vctl) at=1319.50n
.meas tran s4 param='(d4-d0)/4'
.meas tran s8 param='(d8-d4)/4'
.meas tran s12 param='(d12-d8)/4'
.meas tran s16 param='(d16-d12)/4'
.meas tran s20 param='(d20-d16)/4'
.meas tran s24 param='(d24-d20)/4'
.meas tran s28 param='(d28-d24)/4'
.meas tran s32 param='(d32-d28)/4'
.meas tran s36 param='(d36-d32)/4'
.meas tran s40 param='(d40-d36)/4'
.meas tran s44 param='(d44-d40)/4'
.meas tran s48 param='(d48-d44)/4'
.meas tran s52 param='(d52-d48)/4'
.meas tran s56 param='(d56-d52)/4'
.meas tran s60 param='(d60-d56)/4'
.meas tran s64 param='(d64-d60)/4'
.meas tran s68 param='(d68-d64)/4'
.meas tran s72 param='(d72-d68)/4'
.meas tran s76 param='(d76-d72)/4'
.meas tran s80 param='(d80-d76)/4'
.meas tran s84 param='(d84-d80)/4'
.meas tran s88 param='(d88-d84)/4'
.meas tran s92 param='(d92-d88)/4'
.meas tran s96 param='(d96-d92)/4'
.meas tran s100 param='(d100-d96)/4'
.meas tran s104 param='(d104-d100)/4'
.meas tran s108 param='(d108-d104)/4'
.meas tran s112 param='(d112-d108)/4'
.meas tran s116 param='(d116-d112)/4'
.meas tran s120 param='(d120-d116)/4'
.meas tran s124 param='(d124-d120)/4'
.meas tran s127 param='(d127-d124)/3'
.meas tran mn8 param='min(s4,s8)'
.meas tran mx8 param='max(s4,s8)'
.meas tran mn12 param='min(mn8,s12)'
.meas tran mx12 param='max(mx8,s12)'
.meas tran mn16 param='min(mn12,s16)'
.meas tran mx16 param='max(mx12,s16)'
.meas tran mn20 param='min(mn16,s20)'
.meas tran mx20 param='max(mx16,s20)'
.meas tran mn24 param='min(mn20,s24)'
.meas tran mx24 param='max(mx20,s24)'
.meas tran mn28 param='min(mn24,s28)'
.meas tran mx28 param='max(mx24,s28)'
.meas tran mn32 param='min(mn28,s32)'
.meas tran mx32 param='max(mx28,s32)'
.meas tran mn36 param='min(mn32,s36)'
.meas tran mx36 param='max(mx32,s36)'
.meas tran mn40 param='min(mn36,s40)'
.meas tran mx40 param='max(mx36,s40)'
.meas tran mn44 param='min(mn40,s44)'
.meas tran mx44 param='max(mx40,s44)'
.meas tran mn48 param='min(mn44,s48)'
.meas tran mx48 param='max(mx44,s48)'
.meas tran mn52 param='min(mn48,s52)'
.meas tran mx52 param='max(mx48,s52)'
.meas tran mn56 param='min(mn52,s56)'
.meas tran mx56 param='max(mx52,s56)'
.meas tran mn60 param='min(mn56,s60)'
.meas tran mx60 param='max(mx56,s60)'
.meas tran mn64 param='min(mn60,s64)'
.meas tran mx64 param='max(mx60,s64)'
.meas tran mn68 param='min(mn64,s68)'
.meas tran mx68 param='max(mx64,s68)'
.meas tran mn72 param='min(mn68,s72)'
.meas tran mx72 param='max(mx68,s72)'
.meas tran mn76 param='min(mn72,s76)'
.meas tran mx76 param='max(mx72,s76)'
.meas tran mn80 param='min(mn76,s80)'
.meas tran mx80 param='max(mx76,s80)'
.meas tran mn84 param='min(mn80,s84)'
.meas tran mx84 param='max(mx80,s84)'
.meas tran mn88 param='min(mn84,s88)'
.meas tran mx88 param='max(mx84,s88)'
.meas tran mn92 param='min(mn88,s92)'
.meas tran mx92 param='max(mx88,s92)'
.meas tran mn96 param='min(mn92,s96)'
.meas tran mx96 param='max(mx92,s96)'
.meas tran mn100 param='min(mn96,s100)'
.meas tran mx100 param='max(mx96,s100)'
.meas tran mn104 param='min(mn100,s104)'
.meas tran mx104 param='max(mx100,s104)'
.meas tran mn108 param='min(mn104,s108)'
.meas tran mx108 param='max(mx104,s108)'
.meas tran mn112 param='min(mn108,s112)'
.meas tran mx112 param='max(mx108,s112)'
.meas tran mn116 param='min(mn112,s116)'
.meas tran mx116 param='max(mx112,s116)'
.meas tran mn120 param='min(mn116,s120)'
.meas tran mx120 param='max(mx116,s120)'
.meas tran mn124 param='min(mn120,s124)'
.meas tran mx124 param='max(mx120,s124)'
.meas tran mn127 param='min(mn124,s127)'
.meas tran mx127 param='max(mx124,s127)'
.meas tran dstep_min param='mn127'
.meas tran dstep_max param='mx127'
.meas tran d_code0 param='d0'
.meas tran d_code127 param='d127'
.meas tran nb0 param='0'
.meas tran ne0 param='abs(d0-500p)'
.meas tran nb4 param='abs(d4-500p) < ne0 ? 4 : nb0'
.meas tran ne4 param='min(abs(d4-500p), ne0)'
.meas tran nb8 param='abs(d8-500p) < ne4 ? 8 : nb4'
.meas tran ne8 param='min(abs(d8-500p), ne4)'
.meas tran nb12 param='abs(d12-500p) < ne8 ? 12 : nb8'
.meas tran ne12 param='min(abs(d12-500p), ne8)'
.meas tran nb16 param='abs(d16-500p) < ne12 ? 16 : nb12'
.meas tran ne16 param='min(abs(d16-500p), ne12)'
.meas tran nb20 param='abs(d20-500p) < ne16 ? 20 : nb16'
.meas tran ne20 param='min(abs(d20-500p), ne16)'
.meas tran nb24 param='abs(d24-500p) < ne20 ? 24 : nb20'
.meas tran ne24 param='min(abs(d24-500p), ne20)'
.meas tran nb28 param='abs(d28-500p) < ne24 ? 28 : nb24'
.meas tran ne28 param='min(abs(d28-500p), ne24)'
.meas tran nb32 param='abs(d32-500p) < ne28 ? 32 : nb28'
.meas tran ne32 param='min(abs(d32-500p), ne28)'
.meas tran nb36 param='abs(d36-500p) < ne32 ? 36 : nb32'
.meas tran ne36 param='min(abs(d36-500p), ne32)'
.meas tran nb40 param='abs(d40-500p) < ne36 ? 40 : nb36'
.meas tran ne40 param='min(abs(d40-500p), ne36)'
.meas tran nb44 param='abs(d44-500p) < ne40 ? 44 : nb40'
.meas tran ne44 param='min(abs(d44-500p), ne40)'
.meas tran nb48 param='abs(d48-500p) < ne44 ? 48 : nb44'
.meas tran ne48 param='min(abs(d48-500p), ne44)'
.meas tran nb52 param='abs(d52-500p) < ne48 ? 52 : nb48'
.meas tran ne52 param='min(abs(d52-500p), ne48)'
.meas tran nb56 param='abs(d56-500p) < ne52 ? 56 : nb52'
.meas tran ne56 param='min(abs(d56-500p), ne52)'
.meas tran nb60 param='abs(d60-500p) < ne56 ? 60 : nb56'
.meas tran ne60 param='min(abs(d60-500p), ne56)'
.meas tran nb64 param='abs(d64-500p) < ne60 ? 64 : nb60'
.meas tran ne64 param='min(abs(d64-500p), ne60)'
.meas tran nb68 param='abs(d68-500p) < ne64 ? 68 : nb64'
.meas tran ne68 param='min(abs(d68-500p), ne64)'
.meas tran nb72 param='abs(d72-500p) < ne68 ? 72 : nb68'
.meas tran ne72 param='min(abs(d72-500p), ne68)'
.meas tran nb76 param='abs(d76-500p) < ne72 ? 76 : nb72'
.meas tran ne76 param='min(abs(d76-500p), ne72)'
.meas tran nb80 param='abs(d80-500p) < ne76 ? 80 : nb76'
.meas tran ne80 param='min(abs(d80-500p), ne76)'
.meas tran nb84 param='abs(d84-500p) < ne80 ? 84 : nb80'
.meas tran ne84 param='min(abs(d84-500p), ne80)'
.meas tran nb88 param='abs(d88-500p) < ne84 ? 88 : nb84'
.meas tran ne88 param='min(abs(d88-500p), ne84)'
.meas tran nb92 param='abs(d92-500p) < ne88 ? 92 : nb88'
.meas tran ne92 param='min(abs(d92-500p), ne88)'
.meas tran nb96 param='abs(d96-500p) < ne92 ? 96 : nb92'
.meas tran ne96 param='min(abs(d96-500p), ne92)'
.meas tran nb100 param='abs(d100-500p) < ne96 ? 100 : nb96'
.meas tran ne100 param='min(abs(d100-500p), ne96)'
.meas tran nb104 param='abs(d104-500p) < ne100 ? 104 : nb100'
.meas tran ne104 param='min(abs(d104-500p), ne100)'
.meas tran nb108 param='abs(d108-500p) < ne104 ? 108 : nb104'
.meas tran ne108 param='min(abs(d108-500p), ne104)'
.meas tran nb112 param='abs(d112-500p) < ne108 ? 112 : nb108'
.meas tran ne112 param='min(abs(d112-500p), ne108)'
.meas tran nb116 param='abs(d116-500p) < ne112 ? 116 : nb112'
.meas tran ne116 param='min(abs(d116-500p), ne112)'
.meas tran nb120 param='abs(d120-500p) < ne116 ? 120 : nb116'
.meas tran ne120 param='min(abs(d120-500p), ne116)'
.meas tran nb124 param='abs(d124-500p) < ne120 ? 124 : nb120'
.meas tran ne124 param='min(abs(d124-500p), ne120)'
.meas tran nb127 param='abs(d127-500p) < ne124 ? 127 : nb124'
.meas tran ne127 param='min(abs(d127-500p), ne124)'
.meas tran code_500ps param='nb127'
.meas tran err_500ps param='ne127'
.meas tran thi trig v(l0) val=0 td=670.00n rise=1 targ v(l0) val=0 td=670.00n fall=1
.meas tran tlo trig v(l0) val=0 td=670.00n fall=1 targ v(l0) val=0 td=670.00n rise=2
.meas tran duty_err_l0 param='(thi-tlo)/2'
.meas tran idd_bg avg i(vdd_bg) from=670.0n to=678.0n
.meas tran idd_rx avg i(vdd_rx) from=670.0n to=678.0n
.meas tran idd_ln avg i(vdd_ln) from=670.0n to=678.0n
.meas tran idd_dac avg i(vdd_dac) from=670.0n to=678.0n
.meas tran idd_pd avg i(vdd_pd) from=670.0n to=678.0n
.meas tran vbn find v(vbn) at=678.0n
.meas tran vbn_pp pp v(vbn) from=670.0n to=678.0n
.meas tran vctl_pp pp v(vctl) from=670.0n to=678.0n
.meas tran lc0 param='late0 > 0.5*vdd ? 0 : 999'
.meas tran ld0 param='late0 > 0.5*vdd ? d0 : 0'
.meas tran lp0 param='late0 > 0.5*vdd ? d0 : 0'
.meas tran lc4 param='lc0 < 999 ? lc0 : (late4 > 0.5*vdd ? 4 : 999)'
.meas tran ld4 param='lc0 < 999 ? ld0 : (late4 > 0.5*vdd ? d4 : 0)'
.meas tran lp4 param='lc0 < 999 ? lp0 : (late4 > 0.5*vdd ? d0 : 0)'
.meas tran lc8 param='lc4 < 999 ? lc4 : (late8 > 0.5*vdd ? 8 : 999)'
.meas tran ld8 param='lc4 < 999 ? ld4 : (late8 > 0.5*vdd ? d8 : 0)'
.meas tran lp8 param='lc4 < 999 ? lp4 : (late8 > 0.5*vdd ? d4 : 0)'
.meas tran lc12 param='lc8 < 999 ? lc8 : (late12 > 0.5*vdd ? 12 : 999)'
.meas tran ld12 param='lc8 < 999 ? ld8 : (late12 > 0.5*vdd ? d12 : 0)'
.meas tran lp12 param='lc8 < 999 ? lp8 : (late12 > 0.5*vdd ? d8 : 0)'
.meas tran lc16 param='lc12 < 999 ? lc12 : (late16 > 0.5*vdd ? 16 : 999)'
.meas tran ld16 param='lc12 < 999 ? ld12 : (late16 > 0.5*vdd ? d16 : 0)'
.meas tran lp16 param='lc12 < 999 ? lp12 : (late16 > 0.5*vdd ? d12 : 0)'
.meas tran lc20 param='lc16 < 999 ? lc16 : (late20 > 0.5*vdd ? 20 : 999)'
.meas tran ld20 param='lc16 < 999 ? ld16 : (late20 > 0.5*vdd ? d20 : 0)'
.meas tran lp20 param='lc16 < 999 ? lp16 : (late20 > 0.5*vdd ? d16 : 0)'
.meas tran lc24 param='lc20 < 999 ? lc20 : (late24 > 0.5*vdd ? 24 : 999)'
.meas tran ld24 param='lc20 < 999 ? ld20 : (late24 > 0.5*vdd ? d24 : 0)'
.meas tran lp24 param='lc20 < 999 ? lp20 : (late24 > 0.5*vdd ? d20 : 0)'
.meas tran lc28 param='lc24 < 999 ? lc24 : (late28 > 0.5*vdd ? 28 : 999)'
.meas tran ld28 param='lc24 < 999 ? ld24 : (late28 > 0.5*vdd ? d28 : 0)'
.meas tran lp28 param='lc24 < 999 ? lp24 : (late28 > 0.5*vdd ? d24 : 0)'
.meas tran lc32 param='lc28 < 999 ? lc28 : (late32 > 0.5*vdd ? 32 : 999)'
.meas tran ld32 param='lc28 < 999 ? ld28 : (late32 > 0.5*vdd ? d32 : 0)'
.meas tran lp32 param='lc28 < 999 ? lp28 : (late32 > 0.5*vdd ? d28 : 0)'
.meas tran lc36 param='lc32 < 999 ? lc32 : (late36 > 0.5*vdd ? 36 : 999)'
.meas tran ld36 param='lc32 < 999 ? ld32 : (late36 > 0.5*vdd ? d36 : 0)'
.meas tran lp36 param='lc32 < 999 ? lp32 : (late36 > 0.5*vdd ? d32 : 0)'
.meas tran lc40 param='lc36 < 999 ? lc36 : (late40 > 0.5*vdd ? 40 : 999)'
.meas tran ld40 param='lc36 < 999 ? ld36 : (late40 > 0.5*vdd ? d40 : 0)'
.meas tran lp40 param='lc36 < 999 ? lp36 : (late40 > 0.5*vdd ? d36 : 0)'
.meas tran lc44 param='lc40 < 999 ? lc40 : (late44 > 0.5*vdd ? 44 : 999)'
.meas tran ld44 param='lc40 < 999 ? ld40 : (late44 > 0.5*vdd ? d44 : 0)'
.meas tran lp44 param='lc40 < 999 ? lp40 : (late44 > 0.5*vdd ? d40 : 0)'
.meas tran lc48 param='lc44 < 999 ? lc44 : (late48 > 0.5*vdd ? 48 : 999)'
.meas tran ld48 param='lc44 < 999 ? ld44 : (late48 > 0.5*vdd ? d48 : 0)'
.meas tran lp48 param='lc44 < 999 ? lp44 : (late48 > 0.5*vdd ? d44 : 0)'
.meas tran lc52 param='lc48 < 999 ? lc48 : (late52 > 0.5*vdd ? 52 : 999)'
.meas tran ld52 param='lc48 < 999 ? ld48 : (late52 > 0.5*vdd ? d52 : 0)'
.meas tran lp52 param='lc48 < 999 ? lp48 : (late52 > 0.5*vdd ? d48 : 0)'
.meas tran lc56 param='lc52 < 999 ? lc52 : (late56 > 0.5*vdd ? 56 : 999)'
.meas tran ld56 param='lc52 < 999 ? ld52 : (late56 > 0.5*vdd ? d56 : 0)'
.meas tran lp56 param='lc52 < 999 ? lp52 : (late56 > 0.5*vdd ? d52 : 0)'
.meas tran lc60 param='lc56 < 999 ? lc56 : (late60 > 0.5*vdd ? 60 : 999)'
.meas tran ld60 param='lc56 < 999 ? ld56 : (late60 > 0.5*vdd ? d60 : 0)'
.meas tran lp60 param='lc56 < 999 ? lp56 : (late60 > 0.5*vdd ? d56 : 0)'
.meas tran lc64 param='lc60 < 999 ? lc60 : (late64 > 0.5*vdd ? 64 : 999)'
.meas tran ld64 param='lc60 < 999 ? ld60 : (late64 > 0.5*vdd ? d64 : 0)'
.meas tran lp64 param='lc60 < 999 ? lp60 : (late64 > 0.5*vdd ? d60 : 0)'
.meas tran lc68 param='lc64 < 999 ? lc64 : (late68 > 0.5*vdd ? 68 : 999)'
.meas tran ld68 param='lc64 < 999 ? ld64 : (late68 > 0.5*vdd ? d68 : 0)'
.meas tran lp68 param='lc64 < 999 ? lp64 : (late68 > 0.5*vdd ? d64 : 0)'
.meas tran lc72 param='lc68 < 999 ? lc68 : (late72 > 0.5*vdd ? 72 : 999)'
.meas tran ld72 param='lc68 < 999 ? ld68 : (late72 > 0.5*vdd ? d72 : 0)'
.meas tran lp72 param='lc68 < 999 ? lp68 : (late72 > 0.5*vdd ? d68 : 0)'
.meas tran lc76 param='lc72 < 999 ? lc72 : (late76 > 0.5*vdd ? 76 : 999)'
.meas tran ld76 param='lc72 < 999 ? ld72 : (late76 > 0.5*vdd ? d76 : 0)'
.meas tran lp76 param='lc72 < 999 ? lp72 : (late76 > 0.5*vdd ? d72 : 0)'
.meas tran lc80 param='lc76 < 999 ? lc76 : (late80 > 0.5*vdd ? 80 : 999)'
.meas tran ld80 param='lc76 < 999 ? ld76 : (late80 > 0.5*vdd ? d80 : 0)'
.meas tran lp80 param='lc76 < 999 ? lp76 : (late80 > 0.5*vdd ? d76 : 0)'
.meas tran lc84 param='lc80 < 999 ? lc80 : (late84 > 0.5*vdd ? 84 : 999)'
.meas tran ld84 param='lc80 < 999 ? ld80 : (late84 > 0.5*vdd ? d84 : 0)'
.meas tran lp84 param='lc80 < 999 ? lp80 : (late84 > 0.5*vdd ? d80 : 0)'
.meas tran lc88 param='lc84 < 999 ? lc84 : (late88 > 0.5*vdd ? 88 : 999)'
.meas tran ld88 param='lc84 < 999 ? ld84 : (late88 > 0.5*vdd ? d88 : 0)'
.meas tran lp88 param='lc84 < 999 ? lp84 : (late88 > 0.5*vdd ? d84 : 0)'
.meas tran lc92 param='lc88 < 999 ? lc88 : (late92 > 0.5*vdd ? 92 : 999)'
.meas tran ld92 param='lc88 < 999 ? ld88 : (late92 > 0.5*vdd ? d92 : 0)'
.meas tran lp92 param='lc88 < 999 ? lp88 : (late92 > 0.5*vdd ? d88 : 0)'
.meas tran lc96 param='lc92 < 999 ? lc92 : (late96 > 0.5*vdd ? 96 : 999)'
.meas tran ld96 param='lc92 < 999 ? ld92 : (late96 > 0.5*vdd ? d96 : 0)'
.meas tran lp96 param='lc92 < 999 ? lp92 : (late96 > 0.5*vdd ? d92 : 0)'
.meas tran lc100 param='lc96 < 999 ? lc96 : (late100 > 0.5*vdd ? 100 : 999)'
.meas tran ld100 param='lc96 < 999 ? ld96 : (late100 > 0.5*vdd ? d100 : 0)'
.meas tran lp100 param='lc96 < 999 ? lp96 : (late100 > 0.5*vdd ? d96 : 0)'
.meas tran lc104 param='lc100 < 999 ? lc100 : (late104 > 0.5*vdd ? 104 : 999)'
.meas tran ld104 param='lc100 < 999 ? ld100 : (late104 > 0.5*vdd ? d104 : 0)'
.meas tran lp104 param='lc100 < 999 ? lp100 : (late104 > 0.5*vdd ? d100 : 0)'
.meas tran lc108 param='lc104 < 999 ? lc104 : (late108 > 0.5*vdd ? 108 : 999)'
.meas tran ld108 param='lc104 < 999 ? ld104 : (late108 > 0.5*vdd ? d108 : 0)'
.meas tran lp108 param='lc104 < 999 ? lp104 : (late108 > 0.5*vdd ? d104 : 0)'
.meas tran lc112 param='lc108 < 999 ? lc108 : (late112 > 0.5*vdd ? 112 : 999)'
.meas tran ld112 param='lc108 < 999 ? ld108 : (late112 > 0.5*vdd ? d112 : 0)'
.meas tran lp112 param='lc108 < 999 ? lp108 : (late112 > 0.5*vdd ? d108 : 0)'
.meas tran lc116 param='lc112 < 999 ? lc112 : (late116 > 0.5*vdd ? 116 : 999)'
.meas tran ld116 param='lc112 < 999 ? ld112 : (late116 > 0.5*vdd ? d116 : 0)'
.meas tran lp116 param='lc112 < 999 ? lp112 : (late116 > 0.5*vdd ? d112 : 0)'
.meas tran lc120 param='lc116 < 999 ? lc116 : (late120 > 0.5*vdd ? 120 : 999)'
.meas tran ld120 param='lc116 < 999 ? ld116 : (late120 > 0.5*vdd ? d120 : 0)'
.meas tran lp120 param='lc116 < 999 ? lp116 : (late120 > 0.5*vdd ? d116 : 0)'
.meas tran lc124 param='lc120 < 999 ? lc120 : (late124 > 0.5*vdd ? 124 : 999)'
.meas tran ld124 param='lc120 < 999 ? ld120 : (late124 > 0.5*vdd ? d124 : 0)'
.meas tran lp124 param='lc120 < 999 ? lp120 : (late124 > 0.5*vdd ? d120 : 0)'
.meas tran lc127 param='lc124 < 999 ? lc124 : (late127 > 0.5*vdd ? 127 : 999)'
.meas tran ld127 param='lc124 < 999 ? ld124 : (late127 > 0.5*vdd ? d127 : 0)'
.meas tran lp127 param='lc124 < 999 ? lp124 : (late127 > 0.5*vdd ? d124 : 0)'
.meas tran code_first_late param='lc127'
.meas tran d_first_late param='ld127'
.meas tran d_last_early param='lp127'
.end
