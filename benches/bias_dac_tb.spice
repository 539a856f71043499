* b_biasdac: bias_dac transfer over all 128 codes, monotonicity, step size, settling, current.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/bias_dac.spice
*
* The code b6..b0 counts 0 -> 127, one code every 30 ns (bits from ideal CMOS sources, 0.1 ns edges);
* vctl is sampled at the end of each hold (v<code>). Its load: the four delay cells' varactor
* sources/drains (their DC current is nil; their capacitance is inside the cells, not here).
* Measures: vctl at codes 0, 63, 64, 127; every step s<code> = v<code-1> - v<code> (vctl falls as the
* code rises); step_min (> 0 means monotonic) and step_max, both in V; the mean step; the MSB
* step (63 -> 64) in LSB; settling after 63 -> 64 (fraction of the step left at 10 and 20 ns);
* supply current at code 0 and at code 127.
vdd vdd 0 {vdd}
xdac b0 b1 b2 b3 b4 b5 b6 vctl vdd 0 bias_dac
vb0 b0 0 pwl(0 0 30.0n 0 30.1n {vdd} 60.0n {vdd} 60.1n 0 90.0n 0 90.1n {vdd} 120.0n {vdd}
+ 120.1n 0 150.0n 0 150.1n {vdd} 180.0n {vdd} 180.1n 0 210.0n 0 210.1n {vdd} 240.0n {vdd}
+ 240.1n 0 270.0n 0 270.1n {vdd} 300.0n {vdd} 300.1n 0 330.0n 0 330.1n {vdd} 360.0n {vdd}
+ 360.1n 0 390.0n 0 390.1n {vdd} 420.0n {vdd} 420.1n 0 450.0n 0 450.1n {vdd} 480.0n {vdd}
+ 480.1n 0 510.0n 0 510.1n {vdd} 540.0n {vdd} 540.1n 0 570.0n 0 570.1n {vdd} 600.0n {vdd}
+ 600.1n 0 630.0n 0 630.1n {vdd} 660.0n {vdd} 660.1n 0 690.0n 0 690.1n {vdd} 720.0n {vdd}
+ 720.1n 0 750.0n 0 750.1n {vdd} 780.0n {vdd} 780.1n 0 810.0n 0 810.1n {vdd} 840.0n {vdd}
+ 840.1n 0 870.0n 0 870.1n {vdd} 900.0n {vdd} 900.1n 0 930.0n 0 930.1n {vdd} 960.0n {vdd}
+ 960.1n 0 990.0n 0 990.1n {vdd} 1020.0n {vdd} 1020.1n 0 1050.0n 0 1050.1n {vdd} 1080.0n {vdd}
+ 1080.1n 0 1110.0n 0 1110.1n {vdd} 1140.0n {vdd} 1140.1n 0 1170.0n 0 1170.1n {vdd} 1200.0n
+ {vdd} 1200.1n 0 1230.0n 0 1230.1n {vdd} 1260.0n {vdd} 1260.1n 0 1290.0n 0 1290.1n {vdd}
+ 1320.0n {vdd} 1320.1n 0 1350.0n 0 1350.1n {vdd} 1380.0n {vdd} 1380.1n 0 1410.0n 0 1410.1n
+ {vdd} 1440.0n {vdd} 1440.1n 0 1470.0n 0 1470.1n {vdd} 1500.0n {vdd} 1500.1n 0 1530.0n 0
+ 1530.1n {vdd} 1560.0n {vdd} 1560.1n 0 1590.0n 0 1590.1n {vdd} 1620.0n {vdd} 1620.1n 0
+ 1650.0n 0 1650.1n {vdd} 1680.0n {vdd} 1680.1n 0 1710.0n 0 1710.1n {vdd} 1740.0n {vdd}
+ 1740.1n 0 1770.0n 0 1770.1n {vdd} 1800.0n {vdd} 1800.1n 0 1830.0n 0 1830.1n {vdd} 1860.0n
+ {vdd} 1860.1n 0 1890.0n 0 1890.1n {vdd} 1920.0n {vdd} 1920.1n 0 1950.0n 0 1950.1n {vdd}
+ 1980.0n {vdd} 1980.1n 0 2010.0n 0 2010.1n {vdd} 2040.0n {vdd} 2040.1n 0 2070.0n 0 2070.1n
+ {vdd} 2100.0n {vdd} 2100.1n 0 2130.0n 0 2130.1n {vdd} 2160.0n {vdd} 2160.1n 0 2190.0n 0
+ 2190.1n {vdd} 2220.0n {vdd} 2220.1n 0 2250.0n 0 2250.1n {vdd} 2280.0n {vdd} 2280.1n 0
+ 2310.0n 0 2310.1n {vdd} 2340.0n {vdd} 2340.1n 0 2370.0n 0 2370.1n {vdd} 2400.0n {vdd}
+ 2400.1n 0 2430.0n 0 2430.1n {vdd} 2460.0n {vdd} 2460.1n 0 2490.0n 0 2490.1n {vdd} 2520.0n
+ {vdd} 2520.1n 0 2550.0n 0 2550.1n {vdd} 2580.0n {vdd} 2580.1n 0 2610.0n 0 2610.1n {vdd}
+ 2640.0n {vdd} 2640.1n 0 2670.0n 0 2670.1n {vdd} 2700.0n {vdd} 2700.1n 0 2730.0n 0 2730.1n
+ {vdd} 2760.0n {vdd} 2760.1n 0 2790.0n 0 2790.1n {vdd} 2820.0n {vdd} 2820.1n 0 2850.0n 0
+ 2850.1n {vdd} 2880.0n {vdd} 2880.1n 0 2910.0n 0 2910.1n {vdd} 2940.0n {vdd} 2940.1n 0
+ 2970.0n 0 2970.1n {vdd} 3000.0n {vdd} 3000.1n 0 3030.0n 0 3030.1n {vdd} 3060.0n {vdd}
+ 3060.1n 0 3090.0n 0 3090.1n {vdd} 3120.0n {vdd} 3120.1n 0 3150.0n 0 3150.1n {vdd} 3180.0n
+ {vdd} 3180.1n 0 3210.0n 0 3210.1n {vdd} 3240.0n {vdd} 3240.1n 0 3270.0n 0 3270.1n {vdd}
+ 3300.0n {vdd} 3300.1n 0 3330.0n 0 3330.1n {vdd} 3360.0n {vdd} 3360.1n 0 3390.0n 0 3390.1n
+ {vdd} 3420.0n {vdd} 3420.1n 0 3450.0n 0 3450.1n {vdd} 3480.0n {vdd} 3480.1n 0 3510.0n 0
+ 3510.1n {vdd} 3540.0n {vdd} 3540.1n 0 3570.0n 0 3570.1n {vdd} 3600.0n {vdd} 3600.1n 0
+ 3630.0n 0 3630.1n {vdd} 3660.0n {vdd} 3660.1n 0 3690.0n 0 3690.1n {vdd} 3720.0n {vdd}
+ 3720.1n 0 3750.0n 0 3750.1n {vdd} 3780.0n {vdd} 3780.1n 0 3810.0n 0 3810.1n {vdd})
vb1 b1 0 pwl(0 0 60.0n 0 60.1n {vdd} 120.0n {vdd} 120.1n 0 180.0n 0 180.1n {vdd} 240.0n {vdd}
+ 240.1n 0 300.0n 0 300.1n {vdd} 360.0n {vdd} 360.1n 0 420.0n 0 420.1n {vdd} 480.0n {vdd}
+ 480.1n 0 540.0n 0 540.1n {vdd} 600.0n {vdd} 600.1n 0 660.0n 0 660.1n {vdd} 720.0n {vdd}
+ 720.1n 0 780.0n 0 780.1n {vdd} 840.0n {vdd} 840.1n 0 900.0n 0 900.1n {vdd} 960.0n {vdd}
+ 960.1n 0 1020.0n 0 1020.1n {vdd} 1080.0n {vdd} 1080.1n 0 1140.0n 0 1140.1n {vdd} 1200.0n
+ {vdd} 1200.1n 0 1260.0n 0 1260.1n {vdd} 1320.0n {vdd} 1320.1n 0 1380.0n 0 1380.1n {vdd}
+ 1440.0n {vdd} 1440.1n 0 1500.0n 0 1500.1n {vdd} 1560.0n {vdd} 1560.1n 0 1620.0n 0 1620.1n
+ {vdd} 1680.0n {vdd} 1680.1n 0 1740.0n 0 1740.1n {vdd} 1800.0n {vdd} 1800.1n 0 1860.0n 0
+ 1860.1n {vdd} 1920.0n {vdd} 1920.1n 0 1980.0n 0 1980.1n {vdd} 2040.0n {vdd} 2040.1n 0
+ 2100.0n 0 2100.1n {vdd} 2160.0n {vdd} 2160.1n 0 2220.0n 0 2220.1n {vdd} 2280.0n {vdd}
+ 2280.1n 0 2340.0n 0 2340.1n {vdd} 2400.0n {vdd} 2400.1n 0 2460.0n 0 2460.1n {vdd} 2520.0n
+ {vdd} 2520.1n 0 2580.0n 0 2580.1n {vdd} 2640.0n {vdd} 2640.1n 0 2700.0n 0 2700.1n {vdd}
+ 2760.0n {vdd} 2760.1n 0 2820.0n 0 2820.1n {vdd} 2880.0n {vdd} 2880.1n 0 2940.0n 0 2940.1n
+ {vdd} 3000.0n {vdd} 3000.1n 0 3060.0n 0 3060.1n {vdd} 3120.0n {vdd} 3120.1n 0 3180.0n 0
+ 3180.1n {vdd} 3240.0n {vdd} 3240.1n 0 3300.0n 0 3300.1n {vdd} 3360.0n {vdd} 3360.1n 0
+ 3420.0n 0 3420.1n {vdd} 3480.0n {vdd} 3480.1n 0 3540.0n 0 3540.1n {vdd} 3600.0n {vdd}
+ 3600.1n 0 3660.0n 0 3660.1n {vdd} 3720.0n {vdd} 3720.1n 0 3780.0n 0 3780.1n {vdd})
vb2 b2 0 pwl(0 0 120.0n 0 120.1n {vdd} 240.0n {vdd} 240.1n 0 360.0n 0 360.1n {vdd} 480.0n
+ {vdd} 480.1n 0 600.0n 0 600.1n {vdd} 720.0n {vdd} 720.1n 0 840.0n 0 840.1n {vdd} 960.0n
+ {vdd} 960.1n 0 1080.0n 0 1080.1n {vdd} 1200.0n {vdd} 1200.1n 0 1320.0n 0 1320.1n {vdd}
+ 1440.0n {vdd} 1440.1n 0 1560.0n 0 1560.1n {vdd} 1680.0n {vdd} 1680.1n 0 1800.0n 0 1800.1n
+ {vdd} 1920.0n {vdd} 1920.1n 0 2040.0n 0 2040.1n {vdd} 2160.0n {vdd} 2160.1n 0 2280.0n 0
+ 2280.1n {vdd} 2400.0n {vdd} 2400.1n 0 2520.0n 0 2520.1n {vdd} 2640.0n {vdd} 2640.1n 0
+ 2760.0n 0 2760.1n {vdd} 2880.0n {vdd} 2880.1n 0 3000.0n 0 3000.1n {vdd} 3120.0n {vdd}
+ 3120.1n 0 3240.0n 0 3240.1n {vdd} 3360.0n {vdd} 3360.1n 0 3480.0n 0 3480.1n {vdd} 3600.0n
+ {vdd} 3600.1n 0 3720.0n 0 3720.1n {vdd})
vb3 b3 0 pwl(0 0 240.0n 0 240.1n {vdd} 480.0n {vdd} 480.1n 0 720.0n 0 720.1n {vdd} 960.0n
+ {vdd} 960.1n 0 1200.0n 0 1200.1n {vdd} 1440.0n {vdd} 1440.1n 0 1680.0n 0 1680.1n {vdd}
+ 1920.0n {vdd} 1920.1n 0 2160.0n 0 2160.1n {vdd} 2400.0n {vdd} 2400.1n 0 2640.0n 0 2640.1n
+ {vdd} 2880.0n {vdd} 2880.1n 0 3120.0n 0 3120.1n {vdd} 3360.0n {vdd} 3360.1n 0 3600.0n 0
+ 3600.1n {vdd})
vb4 b4 0 pwl(0 0 480.0n 0 480.1n {vdd} 960.0n {vdd} 960.1n 0 1440.0n 0 1440.1n {vdd} 1920.0n
+ {vdd} 1920.1n 0 2400.0n 0 2400.1n {vdd} 2880.0n {vdd} 2880.1n 0 3360.0n 0 3360.1n {vdd})
vb5 b5 0 pwl(0 0 960.0n 0 960.1n {vdd} 1920.0n {vdd} 1920.1n 0 2880.0n 0 2880.1n {vdd})
vb6 b6 0 pwl(0 0 1920.0n 0 1920.1n {vdd})
.tran 50p 3840n
.meas tran v0 find v(vctl) at=29.5n
.meas tran v1 find v(vctl) at=59.5n
.meas tran v2 find v(vctl) at=89.5n
.meas tran v3 find v(vctl) at=119.5n
.meas tran v4 find v(vctl) at=149.5n
.meas tran v5 find v(vctl) at=179.5n
.meas tran v6 find v(vctl) at=209.5n
.meas tran v7 find v(vctl) at=239.5n
.meas tran v8 find v(vctl) at=269.5n
.meas tran v9 find v(vctl) at=299.5n
.meas tran v10 find v(vctl) at=329.5n
.meas tran v11 find v(vctl) at=359.5n
.meas tran v12 find v(vctl) at=389.5n
.meas tran v13 find v(vctl) at=419.5n
.meas tran v14 find v(vctl) at=449.5n
.meas tran v15 find v(vctl) at=479.5n
.meas tran v16 find v(vctl) at=509.5n
.meas tran v17 find v(vctl) at=539.5n
.meas tran v18 find v(vctl) at=569.5n
.meas tran v19 find v(vctl) at=599.5n
.meas tran v20 find v(vctl) at=629.5n
.meas tran v21 find v(vctl) at=659.5n
.meas tran v22 find v(vctl) at=689.5n
.meas tran v23 find v(vctl) at=719.5n
.meas tran v24 find v(vctl) at=749.5n
.meas tran v25 find v(vctl) at=779.5n
.meas tran v26 find v(vctl) at=809.5n
.meas tran v27 find v(vctl) at=839.5n
.meas tran v28 find v(vctl) at=869.5n
.meas tran v29 find v(vctl) at=899.5n
.meas tran v30 find v(vctl) at=929.5n
.meas tran v31 find v(vctl) at=959.5n
.meas tran v32 find v(vctl) at=989.5n
.meas tran v33 find v(vctl) at=1019.5n
.meas tran v34 find v(vctl) at=1049.5n
.meas tran v35 find v(vctl) at=1079.5n
.meas tran v36 find v(vctl) at=1109.5n
.meas tran v37 find v(vctl) at=1139.5n
.meas tran v38 find v(vctl) at=1169.5n
.meas tran v39 find v(vctl) at=1199.5n
.meas tran v40 find v(vctl) at=1229.5n
.meas tran v41 find v(vctl) at=1259.5n
.meas tran v42 find v(vctl) at=1289.5n
.meas tran v43 find v(vctl) at=1319.5n
.meas tran v44 find v(vctl) at=1349.5n
.meas tran v45 find v(vctl) at=1379.5n
.meas tran v46 find v(vctl) at=1409.5n
.meas tran v47 find v(vctl) at=1439.5n
.meas tran v48 find v(vctl) at=1469.5n
.meas tran v49 find v(vctl) at=1499.5n
.meas tran v50 find v(vctl) at=1529.5n
.meas tran v51 find v(vctl) at=1559.5n
.meas tran v52 find v(vctl) at=1589.5n
.meas tran v53 find v(vctl) at=1619.5n
.meas tran v54 find v(vctl) at=1649.5n
.meas tran v55 find v(vctl) at=1679.5n
.meas tran v56 find v(vctl) at=1709.5n
.meas tran v57 find v(vctl) at=1739.5n
.meas tran v58 find v(vctl) at=1769.5n
.meas tran v59 find v(vctl) at=1799.5n
.meas tran v60 find v(vctl) at=1829.5n
.meas tran v61 find v(vctl) at=1859.5n
.meas tran v62 find v(vctl) at=1889.5n
.meas tran v63 find v(vctl) at=1919.5n
.meas tran v64 find v(vctl) at=1949.5n
.meas tran v65 find v(vctl) at=1979.5n
.meas tran v66 find v(vctl) at=2009.5n
.meas tran v67 find v(vctl) at=2039.5n
.meas tran v68 find v(vctl) at=2069.5n
.meas tran v69 find v(vctl) at=2099.5n
.meas tran v70 find v(vctl) at=2129.5n
.meas tran v71 find v(vctl) at=2159.5n
.meas tran v72 find v(vctl) at=2189.5n
.meas tran v73 find v(vctl) at=2219.5n
.meas tran v74 find v(vctl) at=2249.5n
.meas tran v75 find v(vctl) at=2279.5n
.meas tran v76 find v(vctl) at=2309.5n
.meas tran v77 find v(vctl) at=2339.5n
.meas tran v78 find v(vctl) at=2369.5n
.meas tran v79 find v(vctl) at=2399.5n
.meas tran v80 find v(vctl) at=2429.5n
.meas tran v81 find v(vctl) at=2459.5n
.meas tran v82 find v(vctl) at=2489.5n
.meas tran v83 find v(vctl) at=2519.5n
.meas tran v84 find v(vctl) at=2549.5n
.meas tran v85 find v(vctl) at=2579.5n
.meas tran v86 find v(vctl) at=2609.5n
.meas tran v87 find v(vctl) at=2639.5n
.meas tran v88 find v(vctl) at=2669.5n
.meas tran v89 find v(vctl) at=2699.5n
.meas tran v90 find v(vctl) at=2729.5n
.meas tran v91 find v(vctl) at=2759.5n
.meas tran v92 find v(vctl) at=2789.5n
.meas tran v93 find v(vctl) at=2819.5n
.meas tran v94 find v(vctl) at=2849.5n
.meas tran v95 find v(vctl) at=2879.5n
.meas tran v96 find v(vctl) at=2909.5n
.meas tran v97 find v(vctl) at=2939.5n
.meas tran v98 find v(vctl) at=2969.5n
.meas tran v99 find v(vctl) at=2999.5n
.meas tran v100 find v(vctl) at=3029.5n
.meas tran v101 find v(vctl) at=3059.5n
.meas tran v102 find v(vctl) at=3089.5n
.meas tran v103 find v(vctl) at=3119.5n
.meas tran v104 find v(vctl) at=3149.5n
.meas tran v105 find v(vctl) at=3179.5n
.meas tran v106 find v(vctl) at=3209.5n
.meas tran v107 find v(vctl) at=3239.5n
.meas tran v108 find v(vctl) at=3269.5n
.meas tran v109 find v(vctl) at=3299.5n
.meas tran v110 find v(vctl) at=3329.5n
.meas tran v111 find v(vctl) at=3359.5n
.meas tran v112 find v(vctl) at=3389.5n
.meas tran v113 find v(vctl) at=3419.5n
.meas tran v114 find v(vctl) at=3449.5n
.meas tran v115 find v(vctl) at=3479.5n
.meas tran v116 find v(vctl) at=3509.5n
.meas tran v117 find v(vctl) at=3539.5n
.meas tran v118 find v(vctl) at=3569.5n
.meas tran v119 find v(vctl) at=3599.5n
.meas tran v120 find v(vctl) at=3629.5n
.meas tran v121 find v(vctl) at=3659.5n
.meas tran v122 find v(vctl) at=3689.5n
.meas tran v123 find v(vctl) at=3719.5n
.meas tran v124 find v(vctl) at=3749.5n
.meas tran v125 find v(vctl) at=3779.5n
.meas tran v126 find v(vctl) at=3809.5n
.meas tran v127 find v(vctl) at=3839.5n
.meas tran s1 param='v0-v1'
.meas tran s2 param='v1-v2'
.meas tran s3 param='v2-v3'
.meas tran s4 param='v3-v4'
.meas tran s5 param='v4-v5'
.meas tran s6 param='v5-v6'
.meas tran s7 param='v6-v7'
.meas tran s8 param='v7-v8'
.meas tran s9 param='v8-v9'
.meas tran s10 param='v9-v10'
.meas tran s11 param='v10-v11'
.meas tran s12 param='v11-v12'
.meas tran s13 param='v12-v13'
.meas tran s14 param='v13-v14'
.meas tran s15 param='v14-v15'
.meas tran s16 param='v15-v16'
.meas tran s17 param='v16-v17'
.meas tran s18 param='v17-v18'
.meas tran s19 param='v18-v19'
.meas tran s20 param='v19-v20'
.meas tran s21 param='v20-v21'
.meas tran s22 param='v21-v22'
.meas tran s23 param='v22-v23'
.meas tran s24 param='v23-v24'
.meas tran s25 param='v24-v25'
.meas tran s26 param='v25-v26'
.meas tran s27 param='v26-v27'
.meas tran s28 param='v27-v28'
.meas tran s29 param='v28-v29'
.meas tran s30 param='v29-v30'
.meas tran s31 param='v30-v31'
.meas tran s32 param='v31-v32'
.meas tran s33 param='v32-v33'
.meas tran s34 param='v33-v34'
.meas tran s35 param='v34-v35'
.meas tran s36 param='v35-v36'
.meas tran s37 param='v36-v37'
.meas tran s38 param='v37-v38'
.meas tran s39 param='v38-v39'
.meas tran s40 param='v39-v40'
.meas tran s41 param='v40-v41'
.meas tran s42 param='v41-v42'
.meas tran s43 param='v42-v43'
.meas tran s44 param='v43-v44'
.meas tran s45 param='v44-v45'
.meas tran s46 param='v45-v46'
.meas tran s47 param='v46-v47'
.meas tran s48 param='v47-v48'
.meas tran s49 param='v48-v49'
.meas tran s50 param='v49-v50'
.meas tran s51 param='v50-v51'
.meas tran s52 param='v51-v52'
.meas tran s53 param='v52-v53'
.meas tran s54 param='v53-v54'
.meas tran s55 param='v54-v55'
.meas tran s56 param='v55-v56'
.meas tran s57 param='v56-v57'
.meas tran s58 param='v57-v58'
.meas tran s59 param='v58-v59'
.meas tran s60 param='v59-v60'
.meas tran s61 param='v60-v61'
.meas tran s62 param='v61-v62'
.meas tran s63 param='v62-v63'
.meas tran s64 param='v63-v64'
.meas tran s65 param='v64-v65'
.meas tran s66 param='v65-v66'
.meas tran s67 param='v66-v67'
.meas tran s68 param='v67-v68'
.meas tran s69 param='v68-v69'
.meas tran s70 param='v69-v70'
.meas tran s71 param='v70-v71'
.meas tran s72 param='v71-v72'
.meas tran s73 param='v72-v73'
.meas tran s74 param='v73-v74'
.meas tran s75 param='v74-v75'
.meas tran s76 param='v75-v76'
.meas tran s77 param='v76-v77'
.meas tran s78 param='v77-v78'
.meas tran s79 param='v78-v79'
.meas tran s80 param='v79-v80'
.meas tran s81 param='v80-v81'
.meas tran s82 param='v81-v82'
.meas tran s83 param='v82-v83'
.meas tran s84 param='v83-v84'
.meas tran s85 param='v84-v85'
.meas tran s86 param='v85-v86'
.meas tran s87 param='v86-v87'
.meas tran s88 param='v87-v88'
.meas tran s89 param='v88-v89'
.meas tran s90 param='v89-v90'
.meas tran s91 param='v90-v91'
.meas tran s92 param='v91-v92'
.meas tran s93 param='v92-v93'
.meas tran s94 param='v93-v94'
.meas tran s95 param='v94-v95'
.meas tran s96 param='v95-v96'
.meas tran s97 param='v96-v97'
.meas tran s98 param='v97-v98'
.meas tran s99 param='v98-v99'
.meas tran s100 param='v99-v100'
.meas tran s101 param='v100-v101'
.meas tran s102 param='v101-v102'
.meas tran s103 param='v102-v103'
.meas tran s104 param='v103-v104'
.meas tran s105 param='v104-v105'
.meas tran s106 param='v105-v106'
.meas tran s107 param='v106-v107'
.meas tran s108 param='v107-v108'
.meas tran s109 param='v108-v109'
.meas tran s110 param='v109-v110'
.meas tran s111 param='v110-v111'
.meas tran s112 param='v111-v112'
.meas tran s113 param='v112-v113'
.meas tran s114 param='v113-v114'
.meas tran s115 param='v114-v115'
.meas tran s116 param='v115-v116'
.meas tran s117 param='v116-v117'
.meas tran s118 param='v117-v118'
.meas tran s119 param='v118-v119'
.meas tran s120 param='v119-v120'
.meas tran s121 param='v120-v121'
.meas tran s122 param='v121-v122'
.meas tran s123 param='v122-v123'
.meas tran s124 param='v123-v124'
.meas tran s125 param='v124-v125'
.meas tran s126 param='v125-v126'
.meas tran s127 param='v126-v127'
.meas tran m2 param='min(s1,s2)'
.meas tran x2 param='max(s1,s2)'
.meas tran m3 param='min(m2,s3)'
.meas tran x3 param='max(x2,s3)'
.meas tran m4 param='min(m3,s4)'
.meas tran x4 param='max(x3,s4)'
.meas tran m5 param='min(m4,s5)'
.meas tran x5 param='max(x4,s5)'
.meas tran m6 param='min(m5,s6)'
.meas tran x6 param='max(x5,s6)'
.meas tran m7 param='min(m6,s7)'
.meas tran x7 param='max(x6,s7)'
.meas tran m8 param='min(m7,s8)'
.meas tran x8 param='max(x7,s8)'
.meas tran m9 param='min(m8,s9)'
.meas tran x9 param='max(x8,s9)'
.meas tran m10 param='min(m9,s10)'
.meas tran x10 param='max(x9,s10)'
.meas tran m11 param='min(m10,s11)'
.meas tran x11 param='max(x10,s11)'
.meas tran m12 param='min(m11,s12)'
.meas tran x12 param='max(x11,s12)'
.meas tran m13 param='min(m12,s13)'
.meas tran x13 param='max(x12,s13)'
.meas tran m14 param='min(m13,s14)'
.meas tran x14 param='max(x13,s14)'
.meas tran m15 param='min(m14,s15)'
.meas tran x15 param='max(x14,s15)'
.meas tran m16 param='min(m15,s16)'
.meas tran x16 param='max(x15,s16)'
.meas tran m17 param='min(m16,s17)'
.meas tran x17 param='max(x16,s17)'
.meas tran m18 param='min(m17,s18)'
.meas tran x18 param='max(x17,s18)'
.meas tran m19 param='min(m18,s19)'
.meas tran x19 param='max(x18,s19)'
.meas tran m20 param='min(m19,s20)'
.meas tran x20 param='max(x19,s20)'
.meas tran m21 param='min(m20,s21)'
.meas tran x21 param='max(x20,s21)'
.meas tran m22 param='min(m21,s22)'
.meas tran x22 param='max(x21,s22)'
.meas tran m23 param='min(m22,s23)'
.meas tran x23 param='max(x22,s23)'
.meas tran m24 param='min(m23,s24)'
.meas tran x24 param='max(x23,s24)'
.meas tran m25 param='min(m24,s25)'
.meas tran x25 param='max(x24,s25)'
.meas tran m26 param='min(m25,s26)'
.meas tran x26 param='max(x25,s26)'
.meas tran m27 param='min(m26,s27)'
.meas tran x27 param='max(x26,s27)'
.meas tran m28 param='min(m27,s28)'
.meas tran x28 param='max(x27,s28)'
.meas tran m29 param='min(m28,s29)'
.meas tran x29 param='max(x28,s29)'
.meas tran m30 param='min(m29,s30)'
.meas tran x30 param='max(x29,s30)'
.meas tran m31 param='min(m30,s31)'
.meas tran x31 param='max(x30,s31)'
.meas tran m32 param='min(m31,s32)'
.meas tran x32 param='max(x31,s32)'
.meas tran m33 param='min(m32,s33)'
.meas tran x33 param='max(x32,s33)'
.meas tran m34 param='min(m33,s34)'
.meas tran x34 param='max(x33,s34)'
.meas tran m35 param='min(m34,s35)'
.meas tran x35 param='max(x34,s35)'
.meas tran m36 param='min(m35,s36)'
.meas tran x36 param='max(x35,s36)'
.meas tran m37 param='min(m36,s37)'
.meas tran x37 param='max(x36,s37)'
.meas tran m38 param='min(m37,s38)'
.meas tran x38 param='max(x37,s38)'
.meas tran m39 param='min(m38,s39)'
.meas tran x39 param='max(x38,s39)'
.meas tran m40 param='min(m39,s40)'
.meas tran x40 param='max(x39,s40)'
.meas tran m41 param='min(m40,s41)'
.meas tran x41 param='max(x40,s41)'
.meas tran m42 param='min(m41,s42)'
.meas tran x42 param='max(x41,s42)'
.meas tran m43 param='min(m42,s43)'
.meas tran x43 param='max(x42,s43)'
.meas tran m44 param='min(m43,s44)'
.meas tran x44 param='max(x43,s44)'
.meas tran m45 param='min(m44,s45)'
.meas tran x45 param='max(x44,s45)'
.meas tran m46 param='min(m45,s46)'
.meas tran x46 param='max(x45,s46)'
.meas tran m47 param='min(m46,s47)'
.meas tran x47 param='max(x46,s47)'
.meas tran m48 param='min(m47,s48)'
.meas tran x48 param='max(x47,s48)'
.meas tran m49 param='min(m48,s49)'
.meas tran x49 param='max(x48,s49)'
.meas tran m50 param='min(m49,s50)'
.meas tran x50 param='max(x49,s50)'
.meas tran m51 param='min(m50,s51)'
.meas tran x51 param='max(x50,s51)'
.meas tran m52 param='min(m51,s52)'
.meas tran x52 param='max(x51,s52)'
.meas tran m53 param='min(m52,s53)'
.meas tran x53 param='max(x52,s53)'
.meas tran m54 param='min(m53,s54)'
.meas tran x54 param='max(x53,s54)'
.meas tran m55 param='min(m54,s55)'
.meas tran x55 param='max(x54,s55)'
.meas tran m56 param='min(m55,s56)'
.meas tran x56 param='max(x55,s56)'
.meas tran m57 param='min(m56,s57)'
.meas tran x57 param='max(x56,s57)'
.meas tran m58 param='min(m57,s58)'
.meas tran x58 param='max(x57,s58)'
.meas tran m59 param='min(m58,s59)'
.meas tran x59 param='max(x58,s59)'
.meas tran m60 param='min(m59,s60)'
.meas tran x60 param='max(x59,s60)'
.meas tran m61 param='min(m60,s61)'
.meas tran x61 param='max(x60,s61)'
.meas tran m62 param='min(m61,s62)'
.meas tran x62 param='max(x61,s62)'
.meas tran m63 param='min(m62,s63)'
.meas tran x63 param='max(x62,s63)'
.meas tran m64 param='min(m63,s64)'
.meas tran x64 param='max(x63,s64)'
.meas tran m65 param='min(m64,s65)'
.meas tran x65 param='max(x64,s65)'
.meas tran m66 param='min(m65,s66)'
.meas tran x66 param='max(x65,s66)'
.meas tran m67 param='min(m66,s67)'
.meas tran x67 param='max(x66,s67)'
.meas tran m68 param='min(m67,s68)'
.meas tran x68 param='max(x67,s68)'
.meas tran m69 param='min(m68,s69)'
.meas tran x69 param='max(x68,s69)'
.meas tran m70 param='min(m69,s70)'
.meas tran x70 param='max(x69,s70)'
.meas tran m71 param='min(m70,s71)'
.meas tran x71 param='max(x70,s71)'
.meas tran m72 param='min(m71,s72)'
.meas tran x72 param='max(x71,s72)'
.meas tran m73 param='min(m72,s73)'
.meas tran x73 param='max(x72,s73)'
.meas tran m74 param='min(m73,s74)'
.meas tran x74 param='max(x73,s74)'
.meas tran m75 param='min(m74,s75)'
.meas tran x75 param='max(x74,s75)'
.meas tran m76 param='min(m75,s76)'
.meas tran x76 param='max(x75,s76)'
.meas tran m77 param='min(m76,s77)'
.meas tran x77 param='max(x76,s77)'
.meas tran m78 param='min(m77,s78)'
.meas tran x78 param='max(x77,s78)'
.meas tran m79 param='min(m78,s79)'
.meas tran x79 param='max(x78,s79)'
.meas tran m80 param='min(m79,s80)'
.meas tran x80 param='max(x79,s80)'
.meas tran m81 param='min(m80,s81)'
.meas tran x81 param='max(x80,s81)'
.meas tran m82 param='min(m81,s82)'
.meas tran x82 param='max(x81,s82)'
.meas tran m83 param='min(m82,s83)'
.meas tran x83 param='max(x82,s83)'
.meas tran m84 param='min(m83,s84)'
.meas tran x84 param='max(x83,s84)'
.meas tran m85 param='min(m84,s85)'
.meas tran x85 param='max(x84,s85)'
.meas tran m86 param='min(m85,s86)'
.meas tran x86 param='max(x85,s86)'
.meas tran m87 param='min(m86,s87)'
.meas tran x87 param='max(x86,s87)'
.meas tran m88 param='min(m87,s88)'
.meas tran x88 param='max(x87,s88)'
.meas tran m89 param='min(m88,s89)'
.meas tran x89 param='max(x88,s89)'
.meas tran m90 param='min(m89,s90)'
.meas tran x90 param='max(x89,s90)'
.meas tran m91 param='min(m90,s91)'
.meas tran x91 param='max(x90,s91)'
.meas tran m92 param='min(m91,s92)'
.meas tran x92 param='max(x91,s92)'
.meas tran m93 param='min(m92,s93)'
.meas tran x93 param='max(x92,s93)'
.meas tran m94 param='min(m93,s94)'
.meas tran x94 param='max(x93,s94)'
.meas tran m95 param='min(m94,s95)'
.meas tran x95 param='max(x94,s95)'
.meas tran m96 param='min(m95,s96)'
.meas tran x96 param='max(x95,s96)'
.meas tran m97 param='min(m96,s97)'
.meas tran x97 param='max(x96,s97)'
.meas tran m98 param='min(m97,s98)'
.meas tran x98 param='max(x97,s98)'
.meas tran m99 param='min(m98,s99)'
.meas tran x99 param='max(x98,s99)'
.meas tran m100 param='min(m99,s100)'
.meas tran x100 param='max(x99,s100)'
.meas tran m101 param='min(m100,s101)'
.meas tran x101 param='max(x100,s101)'
.meas tran m102 param='min(m101,s102)'
.meas tran x102 param='max(x101,s102)'
.meas tran m103 param='min(m102,s103)'
.meas tran x103 param='max(x102,s103)'
.meas tran m104 param='min(m103,s104)'
.meas tran x104 param='max(x103,s104)'
.meas tran m105 param='min(m104,s105)'
.meas tran x105 param='max(x104,s105)'
.meas tran m106 param='min(m105,s106)'
.meas tran x106 param='max(x105,s106)'
.meas tran m107 param='min(m106,s107)'
.meas tran x107 param='max(x106,s107)'
.meas tran m108 param='min(m107,s108)'
.meas tran x108 param='max(x107,s108)'
.meas tran m109 param='min(m108,s109)'
.meas tran x109 param='max(x108,s109)'
.meas tran m110 param='min(m109,s110)'
.meas tran x110 param='max(x109,s110)'
.meas tran m111 param='min(m110,s111)'
.meas tran x111 param='max(x110,s111)'
.meas tran m112 param='min(m111,s112)'
.meas tran x112 param='max(x111,s112)'
.meas tran m113 param='min(m112,s113)'
.meas tran x113 param='max(x112,s113)'
.meas tran m114 param='min(m113,s114)'
.meas tran x114 param='max(x113,s114)'
.meas tran m115 param='min(m114,s115)'
.meas tran x115 param='max(x114,s115)'
.meas tran m116 param='min(m115,s116)'
.meas tran x116 param='max(x115,s116)'
.meas tran m117 param='min(m116,s117)'
.meas tran x117 param='max(x116,s117)'
.meas tran m118 param='min(m117,s118)'
.meas tran x118 param='max(x117,s118)'
.meas tran m119 param='min(m118,s119)'
.meas tran x119 param='max(x118,s119)'
.meas tran m120 param='min(m119,s120)'
.meas tran x120 param='max(x119,s120)'
.meas tran m121 param='min(m120,s121)'
.meas tran x121 param='max(x120,s121)'
.meas tran m122 param='min(m121,s122)'
.meas tran x122 param='max(x121,s122)'
.meas tran m123 param='min(m122,s123)'
.meas tran x123 param='max(x122,s123)'
.meas tran m124 param='min(m123,s124)'
.meas tran x124 param='max(x123,s124)'
.meas tran m125 param='min(m124,s125)'
.meas tran x125 param='max(x124,s125)'
.meas tran m126 param='min(m125,s126)'
.meas tran x126 param='max(x125,s126)'
.meas tran m127 param='min(m126,s127)'
.meas tran x127 param='max(x126,s127)'
.meas tran step_min param='m127'
.meas tran step_max param='x127'
.meas tran step_mean param='(v0-v127)/127'
.meas tran msb_step_lsb param='s64/step_mean'
.meas tran vctl_code0 param='v0'
.meas tran vctl_code63 param='v63'
.meas tran vctl_code64 param='v64'
.meas tran vctl_code127 param='v127'
.meas tran v64_10 find v(vctl) at=1930.0n
.meas tran v64_20 find v(vctl) at=1940.0n
.meas tran left_10ns param='(v64_10-v64)/(v63-v64)'
.meas tran left_20ns param='(v64_20-v64)/(v63-v64)'
.meas tran idd_code0 avg i(vdd) from=25.0n to=29.0n
.meas tran idd_code127 avg i(vdd) from=3835.0n to=3839.0n
.end
