* pi_mux (behavioural view): 64:1 differential mux, node c to the outp side and node (c+32) mod 64
* to the outn side, c = s5..s0 (s0 = LSB, CMOS, threshold vdd/2). Same name and ports as spice/pi_mux.spice.
* Output: CML, high level vdd, single-ended swing 2*a (0.32 V, as the transistor view), outp rises when
* n(c)-n(c+32) rises, after a one-pole delay tau (about 100 ps in all, as the transistor view at tt).
* Ideal inputs (no load on the ring).
.subckt pi_mux n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22
+ n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46
+ n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 s0 s1 s2 s3 s4 s5 outp outn
+ vdd vss
.param a=0.16 vlin=0.08 tau=100p
Bc c vss V = 1*u(v(s0,vss)-v(vdd,vss)/2) + 2*u(v(s1,vss)-v(vdd,vss)/2) + 4*u(v(s2,vss)-v(vdd,vss)/2) + 8*u(v(s3,vss)-v(vdd,vss)/2) + 16*u(v(s4,vss)-v(vdd,vss)/2) + 32*u(v(s5,vss)-v(vdd,vss)/2)
Bsp sp vss V = 0
+ + v(n0,vss)*u(0.5-abs(v(c,vss)-0)) + v(n1,vss)*u(0.5-abs(v(c,vss)-1)) + v(n2,vss)*u(0.5-abs(v(c,vss)-2)) + v(n3,vss)*u(0.5-abs(v(c,vss)-3))
+ + v(n4,vss)*u(0.5-abs(v(c,vss)-4)) + v(n5,vss)*u(0.5-abs(v(c,vss)-5)) + v(n6,vss)*u(0.5-abs(v(c,vss)-6)) + v(n7,vss)*u(0.5-abs(v(c,vss)-7))
+ + v(n8,vss)*u(0.5-abs(v(c,vss)-8)) + v(n9,vss)*u(0.5-abs(v(c,vss)-9)) + v(n10,vss)*u(0.5-abs(v(c,vss)-10)) + v(n11,vss)*u(0.5-abs(v(c,vss)-11))
+ + v(n12,vss)*u(0.5-abs(v(c,vss)-12)) + v(n13,vss)*u(0.5-abs(v(c,vss)-13)) + v(n14,vss)*u(0.5-abs(v(c,vss)-14)) + v(n15,vss)*u(0.5-abs(v(c,vss)-15))
+ + v(n16,vss)*u(0.5-abs(v(c,vss)-16)) + v(n17,vss)*u(0.5-abs(v(c,vss)-17)) + v(n18,vss)*u(0.5-abs(v(c,vss)-18)) + v(n19,vss)*u(0.5-abs(v(c,vss)-19))
+ + v(n20,vss)*u(0.5-abs(v(c,vss)-20)) + v(n21,vss)*u(0.5-abs(v(c,vss)-21)) + v(n22,vss)*u(0.5-abs(v(c,vss)-22)) + v(n23,vss)*u(0.5-abs(v(c,vss)-23))
+ + v(n24,vss)*u(0.5-abs(v(c,vss)-24)) + v(n25,vss)*u(0.5-abs(v(c,vss)-25)) + v(n26,vss)*u(0.5-abs(v(c,vss)-26)) + v(n27,vss)*u(0.5-abs(v(c,vss)-27))
+ + v(n28,vss)*u(0.5-abs(v(c,vss)-28)) + v(n29,vss)*u(0.5-abs(v(c,vss)-29)) + v(n30,vss)*u(0.5-abs(v(c,vss)-30)) + v(n31,vss)*u(0.5-abs(v(c,vss)-31))
+ + v(n32,vss)*u(0.5-abs(v(c,vss)-32)) + v(n33,vss)*u(0.5-abs(v(c,vss)-33)) + v(n34,vss)*u(0.5-abs(v(c,vss)-34)) + v(n35,vss)*u(0.5-abs(v(c,vss)-35))
+ + v(n36,vss)*u(0.5-abs(v(c,vss)-36)) + v(n37,vss)*u(0.5-abs(v(c,vss)-37)) + v(n38,vss)*u(0.5-abs(v(c,vss)-38)) + v(n39,vss)*u(0.5-abs(v(c,vss)-39))
+ + v(n40,vss)*u(0.5-abs(v(c,vss)-40)) + v(n41,vss)*u(0.5-abs(v(c,vss)-41)) + v(n42,vss)*u(0.5-abs(v(c,vss)-42)) + v(n43,vss)*u(0.5-abs(v(c,vss)-43))
+ + v(n44,vss)*u(0.5-abs(v(c,vss)-44)) + v(n45,vss)*u(0.5-abs(v(c,vss)-45)) + v(n46,vss)*u(0.5-abs(v(c,vss)-46)) + v(n47,vss)*u(0.5-abs(v(c,vss)-47))
+ + v(n48,vss)*u(0.5-abs(v(c,vss)-48)) + v(n49,vss)*u(0.5-abs(v(c,vss)-49)) + v(n50,vss)*u(0.5-abs(v(c,vss)-50)) + v(n51,vss)*u(0.5-abs(v(c,vss)-51))
+ + v(n52,vss)*u(0.5-abs(v(c,vss)-52)) + v(n53,vss)*u(0.5-abs(v(c,vss)-53)) + v(n54,vss)*u(0.5-abs(v(c,vss)-54)) + v(n55,vss)*u(0.5-abs(v(c,vss)-55))
+ + v(n56,vss)*u(0.5-abs(v(c,vss)-56)) + v(n57,vss)*u(0.5-abs(v(c,vss)-57)) + v(n58,vss)*u(0.5-abs(v(c,vss)-58)) + v(n59,vss)*u(0.5-abs(v(c,vss)-59))
+ + v(n60,vss)*u(0.5-abs(v(c,vss)-60)) + v(n61,vss)*u(0.5-abs(v(c,vss)-61)) + v(n62,vss)*u(0.5-abs(v(c,vss)-62)) + v(n63,vss)*u(0.5-abs(v(c,vss)-63))
Bsn sn vss V = 0
+ + v(n32,vss)*u(0.5-abs(v(c,vss)-0)) + v(n33,vss)*u(0.5-abs(v(c,vss)-1)) + v(n34,vss)*u(0.5-abs(v(c,vss)-2)) + v(n35,vss)*u(0.5-abs(v(c,vss)-3))
+ + v(n36,vss)*u(0.5-abs(v(c,vss)-4)) + v(n37,vss)*u(0.5-abs(v(c,vss)-5)) + v(n38,vss)*u(0.5-abs(v(c,vss)-6)) + v(n39,vss)*u(0.5-abs(v(c,vss)-7))
+ + v(n40,vss)*u(0.5-abs(v(c,vss)-8)) + v(n41,vss)*u(0.5-abs(v(c,vss)-9)) + v(n42,vss)*u(0.5-abs(v(c,vss)-10)) + v(n43,vss)*u(0.5-abs(v(c,vss)-11))
+ + v(n44,vss)*u(0.5-abs(v(c,vss)-12)) + v(n45,vss)*u(0.5-abs(v(c,vss)-13)) + v(n46,vss)*u(0.5-abs(v(c,vss)-14)) + v(n47,vss)*u(0.5-abs(v(c,vss)-15))
+ + v(n48,vss)*u(0.5-abs(v(c,vss)-16)) + v(n49,vss)*u(0.5-abs(v(c,vss)-17)) + v(n50,vss)*u(0.5-abs(v(c,vss)-18)) + v(n51,vss)*u(0.5-abs(v(c,vss)-19))
+ + v(n52,vss)*u(0.5-abs(v(c,vss)-20)) + v(n53,vss)*u(0.5-abs(v(c,vss)-21)) + v(n54,vss)*u(0.5-abs(v(c,vss)-22)) + v(n55,vss)*u(0.5-abs(v(c,vss)-23))
+ + v(n56,vss)*u(0.5-abs(v(c,vss)-24)) + v(n57,vss)*u(0.5-abs(v(c,vss)-25)) + v(n58,vss)*u(0.5-abs(v(c,vss)-26)) + v(n59,vss)*u(0.5-abs(v(c,vss)-27))
+ + v(n60,vss)*u(0.5-abs(v(c,vss)-28)) + v(n61,vss)*u(0.5-abs(v(c,vss)-29)) + v(n62,vss)*u(0.5-abs(v(c,vss)-30)) + v(n63,vss)*u(0.5-abs(v(c,vss)-31))
+ + v(n0,vss)*u(0.5-abs(v(c,vss)-32)) + v(n1,vss)*u(0.5-abs(v(c,vss)-33)) + v(n2,vss)*u(0.5-abs(v(c,vss)-34)) + v(n3,vss)*u(0.5-abs(v(c,vss)-35))
+ + v(n4,vss)*u(0.5-abs(v(c,vss)-36)) + v(n5,vss)*u(0.5-abs(v(c,vss)-37)) + v(n6,vss)*u(0.5-abs(v(c,vss)-38)) + v(n7,vss)*u(0.5-abs(v(c,vss)-39))
+ + v(n8,vss)*u(0.5-abs(v(c,vss)-40)) + v(n9,vss)*u(0.5-abs(v(c,vss)-41)) + v(n10,vss)*u(0.5-abs(v(c,vss)-42)) + v(n11,vss)*u(0.5-abs(v(c,vss)-43))
+ + v(n12,vss)*u(0.5-abs(v(c,vss)-44)) + v(n13,vss)*u(0.5-abs(v(c,vss)-45)) + v(n14,vss)*u(0.5-abs(v(c,vss)-46)) + v(n15,vss)*u(0.5-abs(v(c,vss)-47))
+ + v(n16,vss)*u(0.5-abs(v(c,vss)-48)) + v(n17,vss)*u(0.5-abs(v(c,vss)-49)) + v(n18,vss)*u(0.5-abs(v(c,vss)-50)) + v(n19,vss)*u(0.5-abs(v(c,vss)-51))
+ + v(n20,vss)*u(0.5-abs(v(c,vss)-52)) + v(n21,vss)*u(0.5-abs(v(c,vss)-53)) + v(n22,vss)*u(0.5-abs(v(c,vss)-54)) + v(n23,vss)*u(0.5-abs(v(c,vss)-55))
+ + v(n24,vss)*u(0.5-abs(v(c,vss)-56)) + v(n25,vss)*u(0.5-abs(v(c,vss)-57)) + v(n26,vss)*u(0.5-abs(v(c,vss)-58)) + v(n27,vss)*u(0.5-abs(v(c,vss)-59))
+ + v(n28,vss)*u(0.5-abs(v(c,vss)-60)) + v(n29,vss)*u(0.5-abs(v(c,vss)-61)) + v(n30,vss)*u(0.5-abs(v(c,vss)-62)) + v(n31,vss)*u(0.5-abs(v(c,vss)-63))
Bxp xp vss V = v(vdd,vss) - a + a*tanh(v(sp,sn)/vlin)
Bxn xn vss V = v(vdd,vss) - a - a*tanh(v(sp,sn)/vlin)
Rfp xp yp 1k
Cfp yp vss {tau/1k}
Rfn xn yn 1k
Cfn yn vss {tau/1k}
Bop outp vss V = v(yp,vss)
Bon outn vss V = v(yn,vss)
.ends pi_mux
