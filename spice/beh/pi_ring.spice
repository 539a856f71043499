* pi_ring (behavioural view): 4 ideal isolation transconductors + 64-node resistor ring.
* Same name and ports as spice/pi_ring.spice. Used only while the lane is closed on behavioural blocks.
* Buffer k: differential current +-ia*tanh((tkp-tkn)/vlin) into ring nodes n(8k+8) and n(8k+40) (mod 64),
* ideal output resistance. Each buffer also holds its two output nodes' common mode at vdd - vcmd
* through a common-mode-only conductance gcm (no differential load), as the transistor view's
* resistor/cross-coupled loads do. Ring: 64 equal units r, node capacitance cn. vbn is unused.
* Interface (as the transistor view at tt, bench b_ring): ring CM vdd - 0.31 V, node-to-complement
* swing about 0.42-0.47 V pp; the buffer input is delayed by a one-pole RC of td.
.subckt pi_ring t0p t0n t1p t1n t2p t2n t3p t3n n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14
+ n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38
+ n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62
+ n63 vbn vdd vss
.param r=101 cn=6f ia=85u vlin=0.12 vcmd=0.31 gcm=2m td=40p
* buffer 0: t0p/t0n -> n8/n40
Bd0 d0 vss V = v(t0p,t0n)
Rd0 d0 e0 1k
Cd0 e0 vss {td/1k}
Gp0 vss n8 cur = ia*tanh(v(e0,vss)/vlin) - gcm*((v(n8,vss)+v(n40,vss))/2 - (v(vdd,vss)-vcmd))
Gn0 vss n40 cur = -ia*tanh(v(e0,vss)/vlin) - gcm*((v(n8,vss)+v(n40,vss))/2 - (v(vdd,vss)-vcmd))
* buffer 1: t1p/t1n -> n16/n48
Bd1 d1 vss V = v(t1p,t1n)
Rd1 d1 e1 1k
Cd1 e1 vss {td/1k}
Gp1 vss n16 cur = ia*tanh(v(e1,vss)/vlin) - gcm*((v(n16,vss)+v(n48,vss))/2 - (v(vdd,vss)-vcmd))
Gn1 vss n48 cur = -ia*tanh(v(e1,vss)/vlin) - gcm*((v(n16,vss)+v(n48,vss))/2 - (v(vdd,vss)-vcmd))
* buffer 2: t2p/t2n -> n24/n56
Bd2 d2 vss V = v(t2p,t2n)
Rd2 d2 e2 1k
Cd2 e2 vss {td/1k}
Gp2 vss n24 cur = ia*tanh(v(e2,vss)/vlin) - gcm*((v(n24,vss)+v(n56,vss))/2 - (v(vdd,vss)-vcmd))
Gn2 vss n56 cur = -ia*tanh(v(e2,vss)/vlin) - gcm*((v(n24,vss)+v(n56,vss))/2 - (v(vdd,vss)-vcmd))
* buffer 3: t3p/t3n -> n32/n0
Bd3 d3 vss V = v(t3p,t3n)
Rd3 d3 e3 1k
Cd3 e3 vss {td/1k}
Gp3 vss n32 cur = ia*tanh(v(e3,vss)/vlin) - gcm*((v(n32,vss)+v(n0,vss))/2 - (v(vdd,vss)-vcmd))
Gn3 vss n0 cur = -ia*tanh(v(e3,vss)/vlin) - gcm*((v(n32,vss)+v(n0,vss))/2 - (v(vdd,vss)-vcmd))
* ring: 64 equal units, closed; node capacitance to vss
R0 n0 n1 {r}
R1 n1 n2 {r}
R2 n2 n3 {r}
R3 n3 n4 {r}
R4 n4 n5 {r}
R5 n5 n6 {r}
R6 n6 n7 {r}
R7 n7 n8 {r}
R8 n8 n9 {r}
R9 n9 n10 {r}
R10 n10 n11 {r}
R11 n11 n12 {r}
R12 n12 n13 {r}
R13 n13 n14 {r}
R14 n14 n15 {r}
R15 n15 n16 {r}
R16 n16 n17 {r}
R17 n17 n18 {r}
R18 n18 n19 {r}
R19 n19 n20 {r}
R20 n20 n21 {r}
R21 n21 n22 {r}
R22 n22 n23 {r}
R23 n23 n24 {r}
R24 n24 n25 {r}
R25 n25 n26 {r}
R26 n26 n27 {r}
R27 n27 n28 {r}
R28 n28 n29 {r}
R29 n29 n30 {r}
R30 n30 n31 {r}
R31 n31 n32 {r}
R32 n32 n33 {r}
R33 n33 n34 {r}
R34 n34 n35 {r}
R35 n35 n36 {r}
R36 n36 n37 {r}
R37 n37 n38 {r}
R38 n38 n39 {r}
R39 n39 n40 {r}
R40 n40 n41 {r}
R41 n41 n42 {r}
R42 n42 n43 {r}
R43 n43 n44 {r}
R44 n44 n45 {r}
R45 n45 n46 {r}
R46 n46 n47 {r}
R47 n47 n48 {r}
R48 n48 n49 {r}
R49 n49 n50 {r}
R50 n50 n51 {r}
R51 n51 n52 {r}
R52 n52 n53 {r}
R53 n53 n54 {r}
R54 n54 n55 {r}
R55 n55 n56 {r}
R56 n56 n57 {r}
R57 n57 n58 {r}
R58 n58 n59 {r}
R59 n59 n60 {r}
R60 n60 n61 {r}
R61 n61 n62 {r}
R62 n62 n63 {r}
R63 n63 n0 {r}
C0 n0 vss {cn}
C1 n1 vss {cn}
C2 n2 vss {cn}
C3 n3 vss {cn}
C4 n4 vss {cn}
C5 n5 vss {cn}
C6 n6 vss {cn}
C7 n7 vss {cn}
C8 n8 vss {cn}
C9 n9 vss {cn}
C10 n10 vss {cn}
C11 n11 vss {cn}
C12 n12 vss {cn}
C13 n13 vss {cn}
C14 n14 vss {cn}
C15 n15 vss {cn}
C16 n16 vss {cn}
C17 n17 vss {cn}
C18 n18 vss {cn}
C19 n19 vss {cn}
C20 n20 vss {cn}
C21 n21 vss {cn}
C22 n22 vss {cn}
C23 n23 vss {cn}
C24 n24 vss {cn}
C25 n25 vss {cn}
C26 n26 vss {cn}
C27 n27 vss {cn}
C28 n28 vss {cn}
C29 n29 vss {cn}
C30 n30 vss {cn}
C31 n31 vss {cn}
C32 n32 vss {cn}
C33 n33 vss {cn}
C34 n34 vss {cn}
C35 n35 vss {cn}
C36 n36 vss {cn}
C37 n37 vss {cn}
C38 n38 vss {cn}
C39 n39 vss {cn}
C40 n40 vss {cn}
C41 n41 vss {cn}
C42 n42 vss {cn}
C43 n43 vss {cn}
C44 n44 vss {cn}
C45 n45 vss {cn}
C46 n46 vss {cn}
C47 n47 vss {cn}
C48 n48 vss {cn}
C49 n49 vss {cn}
C50 n50 vss {cn}
C51 n51 vss {cn}
C52 n52 vss {cn}
C53 n53 vss {cn}
C54 n54 vss {cn}
C55 n55 vss {cn}
C56 n56 vss {cn}
C57 n57 vss {cn}
C58 n58 vss {cn}
C59 n59 vss {cn}
C60 n60 vss {cn}
C61 n61 vss {cn}
C62 n62 vss {cn}
C63 n63 vss {cn}
Rvbn vbn vss 1G $ vbn unused by the ideal view
.ends pi_ring
