* Coupled 2 mm interposer channel, RLGC ladder with skin and dielectric loss

* PER-MILLIMETRE VALUES
* Set so that a single line shows |Z0| = 50 ohm and loses 3.0 dB at 8 GHz between 50 ohm ports
* at nominal values, pads excluded. The victim, loaded by its terminated neighbours, loses 3.05 dB.
* The line is RC-like at 8 GHz (R is close to wL), so its high-frequency impedance (31 ohm)
* sits well below the 50 ohm that it shows at 8 GHz.
.param channel_lext=206.4p     ; external inductance, with channel_cline gives eps_eff 3.9 of the oxide
.param channel_cline=210.3f    ; total capacitance of a line, ground plus both neighbours
.param channel_rdc=9.92        ; 2 um by 1 um copper with barrier and ground-plane return
.param channel_tand=0.01       ; dielectric loss tangent, about 0.06 dB of the loss at 8 GHz
.param channel_cbranch={0.97*channel_cline*channel_tand}  ; 0.97 fits the branch sum to w*C*tand
.param channel_section=0.1     ; mm per section, 20 sections

* SKIN EFFECT
* Four parallel R-L branches in series with the DC resistance, corners a factor 4 apart and
* resistances a factor 2 apart, so R follows Rdc*sqrt(1+f/4GHz) within 6 % from 1 to 64 GHz.
* The skin depth of copper reaches the 1 um line thickness near 4 GHz.
.subckt channel_skin in out
R0 in n1 {channel_rdc*channel_section*rscale}
R1 n1 n2 {0.42*channel_rdc*channel_section*rscale}
L1 n1 n2 {0.42*channel_rdc*channel_section*63.66p}      ; 2.5 GHz corner
R2 n2 n3 {0.84*channel_rdc*channel_section*rscale}
L2 n2 n3 {0.84*channel_rdc*channel_section*15.92p}      ; 10 GHz corner
R3 n3 n4 {1.68*channel_rdc*channel_section*rscale}
L3 n3 n4 {1.68*channel_rdc*channel_section*3.979p}      ; 40 GHz corner
R4 n4 out {3.36*channel_rdc*channel_section*rscale}
L4 n4 out {3.36*channel_rdc*channel_section*0.9947p}    ; 160 GHz corner
.ends

* DIELECTRIC LOSS
* Five series R-C branches with corners a factor 4 apart and equal capacitors, so G follows
* w*C*tand within 7 % from 1 to 64 GHz. CG is the part of the line capacitance that goes to ground.
.subckt channel_shunt node gnd cg=1
C0 node gnd {cg*channel_cline*channel_section*cscale}
R1 node n1 {318.3p/(channel_cbranch*channel_section)*rscale}    ; 0.5 GHz corner
C1 n1 gnd {channel_cbranch*channel_section*cscale}
R2 node n2 {79.58p/(channel_cbranch*channel_section)*rscale}    ; 2 GHz corner
C2 n2 gnd {channel_cbranch*channel_section*cscale}
R3 node n3 {19.89p/(channel_cbranch*channel_section)*rscale}    ; 8 GHz corner
C3 n3 gnd {channel_cbranch*channel_section*cscale}
R4 node n4 {4.974p/(channel_cbranch*channel_section)*rscale}    ; 32 GHz corner
C4 n4 gnd {channel_cbranch*channel_section*cscale}
R5 node n5 {1.243p/(channel_cbranch*channel_section)*rscale}    ; 128 GHz corner
C5 n5 gnd {channel_cbranch*channel_section*cscale}
.ends

* SECTIONS
* Neighbours couple by 0.1 of the line capacitance and 0.2 of the external inductance, as for
* 2 um lines at 2 um spacing over a ground plane. The outer lines couple by 0.05 of the
* inductance, because the return current spreads under the victim, and the victim screens their
* capacitance.
.subckt channel_trio_section a_in v_in b_in a_out v_out b_out gnd
Xskina a_in a_mid channel_skin
Xskinv v_in v_mid channel_skin
Xskinb b_in b_mid channel_skin
La a_mid a_out {channel_lext*channel_section}
Lv v_mid v_out {channel_lext*channel_section}
Lb b_mid b_out {channel_lext*channel_section}
Kav La Lv 0.2
Kvb Lv Lb 0.2
Kab La Lb 0.05
Cav a_out v_out {0.1*channel_cline*channel_section*cscale}
Cvb v_out b_out {0.1*channel_cline*channel_section*cscale}
Xshunta a_out gnd channel_shunt cg=0.9
Xshuntv v_out gnd channel_shunt cg=0.8
Xshuntb b_out gnd channel_shunt cg=0.9
.ends

* The clock line's quiet neighbours are held at AC ground, so its coupling capacitance joins
* its capacitance to ground and their induced currents are neglected.
.subckt channel_clock_section in out gnd
Xskin in mid channel_skin
L1 mid out {channel_lext*channel_section}
Xshunt out gnd channel_shunt cg=1
.ends

* CHANNEL
* ngspice takes a node named gnd as node 0, also as a subcircuit port, so the ladder returns its
* current to node 0 whatever net the last port meets. Connect that port to node 0 or to a net at 0 V.
.subckt channel a_near v_near b_near ck_near a_far v_far b_far ck_far gnd
X1 a_near v_near b_near a1 v1 b1 gnd channel_trio_section
X2 a1 v1 b1 a2 v2 b2 gnd channel_trio_section
X3 a2 v2 b2 a3 v3 b3 gnd channel_trio_section
X4 a3 v3 b3 a4 v4 b4 gnd channel_trio_section
X5 a4 v4 b4 a5 v5 b5 gnd channel_trio_section
X6 a5 v5 b5 a6 v6 b6 gnd channel_trio_section
X7 a6 v6 b6 a7 v7 b7 gnd channel_trio_section
X8 a7 v7 b7 a8 v8 b8 gnd channel_trio_section
X9 a8 v8 b8 a9 v9 b9 gnd channel_trio_section
X10 a9 v9 b9 a10 v10 b10 gnd channel_trio_section
X11 a10 v10 b10 a11 v11 b11 gnd channel_trio_section
X12 a11 v11 b11 a12 v12 b12 gnd channel_trio_section
X13 a12 v12 b12 a13 v13 b13 gnd channel_trio_section
X14 a13 v13 b13 a14 v14 b14 gnd channel_trio_section
X15 a14 v14 b14 a15 v15 b15 gnd channel_trio_section
X16 a15 v15 b15 a16 v16 b16 gnd channel_trio_section
X17 a16 v16 b16 a17 v17 b17 gnd channel_trio_section
X18 a17 v17 b17 a18 v18 b18 gnd channel_trio_section
X19 a18 v18 b18 a19 v19 b19 gnd channel_trio_section
X20 a19 v19 b19 a_far v_far b_far gnd channel_trio_section

Xck1 ck_near ck1 gnd channel_clock_section
Xck2 ck1 ck2 gnd channel_clock_section
Xck3 ck2 ck3 gnd channel_clock_section
Xck4 ck3 ck4 gnd channel_clock_section
Xck5 ck4 ck5 gnd channel_clock_section
Xck6 ck5 ck6 gnd channel_clock_section
Xck7 ck6 ck7 gnd channel_clock_section
Xck8 ck7 ck8 gnd channel_clock_section
Xck9 ck8 ck9 gnd channel_clock_section
Xck10 ck9 ck10 gnd channel_clock_section
Xck11 ck10 ck11 gnd channel_clock_section
Xck12 ck11 ck12 gnd channel_clock_section
Xck13 ck12 ck13 gnd channel_clock_section
Xck14 ck13 ck14 gnd channel_clock_section
Xck15 ck14 ck15 gnd channel_clock_section
Xck16 ck15 ck16 gnd channel_clock_section
Xck17 ck16 ck17 gnd channel_clock_section
Xck18 ck17 ck18 gnd channel_clock_section
Xck19 ck18 ck19 gnd channel_clock_section
Xck20 ck19 ck_far gnd channel_clock_section
.ends
