* pll_qpdcp: quadrature phase detector merged with a cascoded charge pump

* edge-set flop, D tied high, cleared while RST is high
.subckt pll_qpdcp_dff VDD VSS CK RST Q QB
* armed node, set while CK is low, cleared by RST
Nypr y1 RST VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: loads only a few gates
Nypc Y CK y1 VDD pmos_lvt l=20n nfin=1 ; 1 fin: has the whole low half of CK to rise
Nypk Y YB y1 VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, off while RST is high so the clear never fights it
Nynr Y RST VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: the clear sets the window end, so it runs fast
Nync Y CK y2 VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper, off while CK is low so the set never fights it
Nynk y2 YB VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper
Nyip YB Y VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: feeds the keepers only
Nyin YB Y VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: feeds the keepers only

* QB = not(Y and (CK or Q)), static in every state
Nqnc QB CK q1 VSS nmos_lvt l=20n nfin=2 ; 2 fins: the set edge is the window start
Nqnq QB Q q1 VSS nmos_lvt l=20n nfin=1 ; 1 fin: holds Q high once CK falls
Nqny q1 Y VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: in series with the set device
Nqpy QB Y VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: the clear path, matched in speed to the set path
Nqpc q2 CK VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeps QB high between edges
Nqpq QB Q q2 VDD pmos_lvt l=20n nfin=1 ; 1 fin: as above
Nqip Q QB VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: drives the steering drivers and the flop feedback
Nqin Q QB VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the pMOS

Cw_y Y VSS {cwire}
Cw_yb YB VSS {cwire}
Cw_y1 y1 VSS {cwire}
Cw_y2 y2 VSS {cwire}
Cw_q1 q1 VSS {cwire}
Cw_q2 q2 VSS {cwire}
.ends pll_qpdcp_dff

.subckt pll_qpdcp VDD VSS REF CKI CKQ EN IB T0 T1 T2 T3 T4 VCTRL

* reset pulse from the rising CKQ edge, held while EN is low
Nd1p d1 CKQ VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin into 1 fF: 11.2 ps at tt from the lvt inverter table, three stages set the pulse
Nd1n d1 CKQ VSS VSS nmos_lvt l=20n nfin=1 ; as above
Nd2p d2 d1 VDD VDD pmos_lvt l=20n nfin=1 ; as above
Nd2n d2 d1 VSS VSS nmos_lvt l=20n nfin=1 ; as above
Nd3p d3 d2 VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: drives the NAND only
Nd3n d3 d2 VSS VSS nmos_lvt l=20n nfin=1 ; as above
Npgp pulseb CKQ VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: NAND of CKQ and its delayed inverse
Npgq pulseb d3 VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as above
Npgn1 pulseb CKQ pg1 VSS nmos_lvt l=20n nfin=2 ; 2 fins: series pair, equal to one 1-fin pull-down
Npgn2 pg1 d3 VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Nrsp1 rst pulseb VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: RST drives four gates of both flops in about 8 ps at tt
Nrsp2 rst EN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: EN is static
Nrsn1 rst pulseb rs1 VSS nmos_lvt l=20n nfin=2 ; 2 fins: series pair
Nrsn2 rs1 EN VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: series pair

* The delay caps hold the pulse at 2.5 times the flops' clear time at ff and 3.5 times at
* ss. The bare chain gives less than twice at ff.
Cd1 d1 VSS {1f*cfactor}
Cd2 d2 VSS {1f*cfactor}

* detector flops, UP from REF and DN from CKI
Xup VDD VSS REF rst up upb pll_qpdcp_dff
Xdn VDD VSS CKI rst dn dnb pll_qpdcp_dff

* unit current and trim DAC
* IB arrives as a current from the bias. Every copy on the way to the UP sources is a
* 16-high stack, so each runs on a large area and matches to about 1 %. IB follows T/R and
* spans 0.7 to 1.45 times its nominal 9 uA, so every copy is sized to hold at 14 uA on 0.665 V.
* The DAC runs at a quarter and the UP mirror at half the density they had at first, which
* lowers the DAC's saturation voltage and raises PG. At the first densities the DAC had 0.15 V
* at ss, 105 C and 11.6 uA, and the copy fell by 18 %.
Nib1 IB IB ib1 VSS nmos_lvt l=20n nfin=60 ; 60 fins, sixteen in series: 1.1 uA a fin at 8.5 uA in the two-in-series nmos_lvt row (gm/ID 21 at tt, 15 at ss with 11.6 uA), so a DAC unit of 2 fins carries IB/30 and loses under 1 % with 0.22 V at ss, 105 C and 14 uA
Nib2 ib1 IB ib2 VSS nmos_lvt l=20n nfin=60 ; as above
Nib3 ib2 IB ib3 VSS nmos_lvt l=20n nfin=60 ; as above
Nib4 ib3 IB ib4 VSS nmos_lvt l=20n nfin=60 ; as above
Nib5 ib4 IB ib5 VSS nmos_lvt l=20n nfin=60 ; as above
Nib6 ib5 IB ib6 VSS nmos_lvt l=20n nfin=60 ; as above
Nib7 ib6 IB ib7 VSS nmos_lvt l=20n nfin=60 ; as above
Nib8 ib7 IB ib8 VSS nmos_lvt l=20n nfin=60 ; as above
Nib9 ib8 IB ib9 VSS nmos_lvt l=20n nfin=60 ; as above
Nib10 ib9 IB ib10 VSS nmos_lvt l=20n nfin=60 ; as above
Nib11 ib10 IB ib11 VSS nmos_lvt l=20n nfin=60 ; as above
Nib12 ib11 IB ib12 VSS nmos_lvt l=20n nfin=60 ; as above
Nib13 ib12 IB ib13 VSS nmos_lvt l=20n nfin=60 ; as above
Nib14 ib13 IB ib14 VSS nmos_lvt l=20n nfin=60 ; as above
Nib15 ib14 IB ib15 VSS nmos_lvt l=20n nfin=60 ; as above
Nib16 ib15 IB VSS VSS nmos_lvt l=20n nfin=60 ; as above
Ndf1 PG IB df1 VSS nmos_lvt l=20n nfin=32 ; 32 fins, sixteen in series: the fixed 16 units of 2 fins, straight into the UP reference
Ndf2 df1 IB df2 VSS nmos_lvt l=20n nfin=32 ; as above
Ndf3 df2 IB df3 VSS nmos_lvt l=20n nfin=32 ; as above
Ndf4 df3 IB df4 VSS nmos_lvt l=20n nfin=32 ; as above
Ndf5 df4 IB df5 VSS nmos_lvt l=20n nfin=32 ; as above
Ndf6 df5 IB df6 VSS nmos_lvt l=20n nfin=32 ; as above
Ndf7 df6 IB df7 VSS nmos_lvt l=20n nfin=32 ; as above
Ndf8 df7 IB df8 VSS nmos_lvt l=20n nfin=32 ; as above
Ndf9 df8 IB df9 VSS nmos_lvt l=20n nfin=32 ; as above
Ndf10 df9 IB df10 VSS nmos_lvt l=20n nfin=32 ; as above
Ndf11 df10 IB df11 VSS nmos_lvt l=20n nfin=32 ; as above
Ndf12 df11 IB df12 VSS nmos_lvt l=20n nfin=32 ; as above
Ndf13 df12 IB df13 VSS nmos_lvt l=20n nfin=32 ; as above
Ndf14 df13 IB df14 VSS nmos_lvt l=20n nfin=32 ; as above
Ndf15 df14 IB df15 VSS nmos_lvt l=20n nfin=32 ; as above
Ndf16 df15 IB VSS VSS nmos_lvt l=20n nfin=32 ; as above
Nd0_1 dac0 IB d0_1 VSS nmos_lvt l=20n nfin=2 ; 2 fins, sixteen in series: bit 0
Nd0_2 d0_1 IB d0_2 VSS nmos_lvt l=20n nfin=2 ; as above
Nd0_3 d0_2 IB d0_3 VSS nmos_lvt l=20n nfin=2 ; as above
Nd0_4 d0_3 IB d0_4 VSS nmos_lvt l=20n nfin=2 ; as above
Nd0_5 d0_4 IB d0_5 VSS nmos_lvt l=20n nfin=2 ; as above
Nd0_6 d0_5 IB d0_6 VSS nmos_lvt l=20n nfin=2 ; as above
Nd0_7 d0_6 IB d0_7 VSS nmos_lvt l=20n nfin=2 ; as above
Nd0_8 d0_7 IB d0_8 VSS nmos_lvt l=20n nfin=2 ; as above
Nd0_9 d0_8 IB d0_9 VSS nmos_lvt l=20n nfin=2 ; as above
Nd0_10 d0_9 IB d0_10 VSS nmos_lvt l=20n nfin=2 ; as above
Nd0_11 d0_10 IB d0_11 VSS nmos_lvt l=20n nfin=2 ; as above
Nd0_12 d0_11 IB d0_12 VSS nmos_lvt l=20n nfin=2 ; as above
Nd0_13 d0_12 IB d0_13 VSS nmos_lvt l=20n nfin=2 ; as above
Nd0_14 d0_13 IB d0_14 VSS nmos_lvt l=20n nfin=2 ; as above
Nd0_15 d0_14 IB d0_15 VSS nmos_lvt l=20n nfin=2 ; as above
Nd0_16 d0_15 IB VSS VSS nmos_lvt l=20n nfin=2 ; as above
Nd1_1 dac1 IB d1_1 VSS nmos_lvt l=20n nfin=4 ; 4 fins, sixteen in series: bit 1
Nd1_2 d1_1 IB d1_2 VSS nmos_lvt l=20n nfin=4 ; as above
Nd1_3 d1_2 IB d1_3 VSS nmos_lvt l=20n nfin=4 ; as above
Nd1_4 d1_3 IB d1_4 VSS nmos_lvt l=20n nfin=4 ; as above
Nd1_5 d1_4 IB d1_5 VSS nmos_lvt l=20n nfin=4 ; as above
Nd1_6 d1_5 IB d1_6 VSS nmos_lvt l=20n nfin=4 ; as above
Nd1_7 d1_6 IB d1_7 VSS nmos_lvt l=20n nfin=4 ; as above
Nd1_8 d1_7 IB d1_8 VSS nmos_lvt l=20n nfin=4 ; as above
Nd1_9 d1_8 IB d1_9 VSS nmos_lvt l=20n nfin=4 ; as above
Nd1_10 d1_9 IB d1_10 VSS nmos_lvt l=20n nfin=4 ; as above
Nd1_11 d1_10 IB d1_11 VSS nmos_lvt l=20n nfin=4 ; as above
Nd1_12 d1_11 IB d1_12 VSS nmos_lvt l=20n nfin=4 ; as above
Nd1_13 d1_12 IB d1_13 VSS nmos_lvt l=20n nfin=4 ; as above
Nd1_14 d1_13 IB d1_14 VSS nmos_lvt l=20n nfin=4 ; as above
Nd1_15 d1_14 IB d1_15 VSS nmos_lvt l=20n nfin=4 ; as above
Nd1_16 d1_15 IB VSS VSS nmos_lvt l=20n nfin=4 ; as above
Nd2_1 dac2 IB d2_1 VSS nmos_lvt l=20n nfin=8 ; 8 fins, sixteen in series: bit 2
Nd2_2 d2_1 IB d2_2 VSS nmos_lvt l=20n nfin=8 ; as above
Nd2_3 d2_2 IB d2_3 VSS nmos_lvt l=20n nfin=8 ; as above
Nd2_4 d2_3 IB d2_4 VSS nmos_lvt l=20n nfin=8 ; as above
Nd2_5 d2_4 IB d2_5 VSS nmos_lvt l=20n nfin=8 ; as above
Nd2_6 d2_5 IB d2_6 VSS nmos_lvt l=20n nfin=8 ; as above
Nd2_7 d2_6 IB d2_7 VSS nmos_lvt l=20n nfin=8 ; as above
Nd2_8 d2_7 IB d2_8 VSS nmos_lvt l=20n nfin=8 ; as above
Nd2_9 d2_8 IB d2_9 VSS nmos_lvt l=20n nfin=8 ; as above
Nd2_10 d2_9 IB d2_10 VSS nmos_lvt l=20n nfin=8 ; as above
Nd2_11 d2_10 IB d2_11 VSS nmos_lvt l=20n nfin=8 ; as above
Nd2_12 d2_11 IB d2_12 VSS nmos_lvt l=20n nfin=8 ; as above
Nd2_13 d2_12 IB d2_13 VSS nmos_lvt l=20n nfin=8 ; as above
Nd2_14 d2_13 IB d2_14 VSS nmos_lvt l=20n nfin=8 ; as above
Nd2_15 d2_14 IB d2_15 VSS nmos_lvt l=20n nfin=8 ; as above
Nd2_16 d2_15 IB VSS VSS nmos_lvt l=20n nfin=8 ; as above
Nd3_1 dac3 IB d3_1 VSS nmos_lvt l=20n nfin=16 ; 16 fins, sixteen in series: bit 3
Nd3_2 d3_1 IB d3_2 VSS nmos_lvt l=20n nfin=16 ; as above
Nd3_3 d3_2 IB d3_3 VSS nmos_lvt l=20n nfin=16 ; as above
Nd3_4 d3_3 IB d3_4 VSS nmos_lvt l=20n nfin=16 ; as above
Nd3_5 d3_4 IB d3_5 VSS nmos_lvt l=20n nfin=16 ; as above
Nd3_6 d3_5 IB d3_6 VSS nmos_lvt l=20n nfin=16 ; as above
Nd3_7 d3_6 IB d3_7 VSS nmos_lvt l=20n nfin=16 ; as above
Nd3_8 d3_7 IB d3_8 VSS nmos_lvt l=20n nfin=16 ; as above
Nd3_9 d3_8 IB d3_9 VSS nmos_lvt l=20n nfin=16 ; as above
Nd3_10 d3_9 IB d3_10 VSS nmos_lvt l=20n nfin=16 ; as above
Nd3_11 d3_10 IB d3_11 VSS nmos_lvt l=20n nfin=16 ; as above
Nd3_12 d3_11 IB d3_12 VSS nmos_lvt l=20n nfin=16 ; as above
Nd3_13 d3_12 IB d3_13 VSS nmos_lvt l=20n nfin=16 ; as above
Nd3_14 d3_13 IB d3_14 VSS nmos_lvt l=20n nfin=16 ; as above
Nd3_15 d3_14 IB d3_15 VSS nmos_lvt l=20n nfin=16 ; as above
Nd3_16 d3_15 IB VSS VSS nmos_lvt l=20n nfin=16 ; as above
Nd4_1 dac4 IB d4_1 VSS nmos_lvt l=20n nfin=32 ; 32 fins, sixteen in series: bit 4
Nd4_2 d4_1 IB d4_2 VSS nmos_lvt l=20n nfin=32 ; as above
Nd4_3 d4_2 IB d4_3 VSS nmos_lvt l=20n nfin=32 ; as above
Nd4_4 d4_3 IB d4_4 VSS nmos_lvt l=20n nfin=32 ; as above
Nd4_5 d4_4 IB d4_5 VSS nmos_lvt l=20n nfin=32 ; as above
Nd4_6 d4_5 IB d4_6 VSS nmos_lvt l=20n nfin=32 ; as above
Nd4_7 d4_6 IB d4_7 VSS nmos_lvt l=20n nfin=32 ; as above
Nd4_8 d4_7 IB d4_8 VSS nmos_lvt l=20n nfin=32 ; as above
Nd4_9 d4_8 IB d4_9 VSS nmos_lvt l=20n nfin=32 ; as above
Nd4_10 d4_9 IB d4_10 VSS nmos_lvt l=20n nfin=32 ; as above
Nd4_11 d4_10 IB d4_11 VSS nmos_lvt l=20n nfin=32 ; as above
Nd4_12 d4_11 IB d4_12 VSS nmos_lvt l=20n nfin=32 ; as above
Nd4_13 d4_12 IB d4_13 VSS nmos_lvt l=20n nfin=32 ; as above
Nd4_14 d4_13 IB d4_14 VSS nmos_lvt l=20n nfin=32 ; as above
Nd4_15 d4_14 IB d4_15 VSS nmos_lvt l=20n nfin=32 ; as above
Nd4_16 d4_15 IB VSS VSS nmos_lvt l=20n nfin=32 ; as above
Nsw0 dac0 T0 PG VSS nmos_lvt l=20n nfin=1 ; 1 fin: a few mV of drop at full gate drive
Nsw1 dac1 T1 PG VSS nmos_lvt l=20n nfin=1 ; as above
Nsw2 dac2 T2 PG VSS nmos_lvt l=20n nfin=1 ; as above
Nsw3 dac3 T3 PG VSS nmos_lvt l=20n nfin=2 ; 2 fins: a few mV of drop at full gate drive
Nsw4 dac4 T4 PG VSS nmos_lvt l=20n nfin=4 ; 4 fins: a few mV of drop at full gate drive

* UP reference, the UP source stack with its cascode, so the copy holds in triode
Npgc PG VCP spg VDD pmos_lvt l=20n nfin=6 ; 6 fins: the steering device's density, an eighth of 48
Npg1 spg PG pr1 VDD pmos_lvt l=20n nfin=32 ; 32 fins, sixteen in series: an eighth of the UP source, 9 uA at code 16 at tt, at the UP source's density
Npg2 pr1 PG pr2 VDD pmos_lvt l=20n nfin=32 ; as above
Npg3 pr2 PG pr3 VDD pmos_lvt l=20n nfin=32 ; as above
Npg4 pr3 PG pr4 VDD pmos_lvt l=20n nfin=32 ; as above
Npg5 pr4 PG pr5 VDD pmos_lvt l=20n nfin=32 ; as above
Npg6 pr5 PG pr6 VDD pmos_lvt l=20n nfin=32 ; as above
Npg7 pr6 PG pr7 VDD pmos_lvt l=20n nfin=32 ; as above
Npg8 pr7 PG pr8 VDD pmos_lvt l=20n nfin=32 ; as above
Npg9 pr8 PG pr9 VDD pmos_lvt l=20n nfin=32 ; as above
Npg10 pr9 PG pr10 VDD pmos_lvt l=20n nfin=32 ; as above
Npg11 pr10 PG pr11 VDD pmos_lvt l=20n nfin=32 ; as above
Npg12 pr11 PG pr12 VDD pmos_lvt l=20n nfin=32 ; as above
Npg13 pr12 PG pr13 VDD pmos_lvt l=20n nfin=32 ; as above
Npg14 pr13 PG pr14 VDD pmos_lvt l=20n nfin=32 ; as above
Npg15 pr14 PG pr15 VDD pmos_lvt l=20n nfin=32 ; as above
Npg16 pr15 PG VDD VDD pmos_lvt l=20n nfin=32 ; as above
Cdpg PG VDD {0.5p*cfactor} ; 0.5 pF: the reference's gm halved with its current, and at 1 pF a code step was still 25 % short 10 ns later at tt (15 % now, PG moves 1.7 mV over a cycle at lock)

* cascode levels
Nvcpl VCP IB vcpl VSS nmos_lvt l=20n nfin=8 ; 8 fins, two in series: about 8 uA at the IB diode's gate voltage
Nvcpl2 vcpl IB VSS VSS nmos_lvt l=20n nfin=8 ; as above
Nvcp1 VCP VCP vcp1 VDD pmos_lvt l=20n nfin=1 ; 1 fin, two in series: VSG 0.5 V at 8 uA (7.4 uA a fin at 0.5 V in the two-in-series pmos_lvt row at tt), which leaves the UP sources 0.19 V
Nvcp2 vcp1 VCP VDD VDD pmos_lvt l=20n nfin=1 ; as above
Nvcnl VCN PG vcnl VDD pmos_lvt l=20n nfin=2 ; 2 fins, two in series: about 6 uA at code 16 from the UP reference's gate
Nvcnl2 vcnl PG VDD VDD pmos_lvt l=20n nfin=2 ; as above
Nvcn0 VCN VCN vcn0 VSS nmos_lvt l=20n nfin=1 ; 1 fin, four in series: VCN at 0.47 V at tt, which leaves the DN sources 0.16 V in the middle of the window
Nvcn1 vcn0 VCN vcn1 VSS nmos_lvt l=20n nfin=1 ; as above
Nvcn2 vcn1 VCN vcn2 VSS nmos_lvt l=20n nfin=1 ; as above
Nvcn3 vcn2 VCN VSS VSS nmos_lvt l=20n nfin=1 ; as above
Cdvcp VCP VDD {1p*cfactor}
Cdvcn VCN VSS {1p*cfactor}

* Replica leg at half scale, on the same gates as the output pair. The amplifier moves NB
* until the replica's middle node X sits at VCTRL, so Idn equals Iup at the actual VCTRL
* even with the sources in triode at the top and bottom of the window.
Nru1 sur PG ru1 VDD pmos_lvt l=20n nf=4 nfin=32 ; 128 fins, sixteen in series: half of the UP source
Nru2 ru1 PG ru2 VDD pmos_lvt l=20n nf=4 nfin=32 ; as above
Nru3 ru2 PG ru3 VDD pmos_lvt l=20n nf=4 nfin=32 ; as above
Nru4 ru3 PG ru4 VDD pmos_lvt l=20n nf=4 nfin=32 ; as above
Nru5 ru4 PG ru5 VDD pmos_lvt l=20n nf=4 nfin=32 ; as above
Nru6 ru5 PG ru6 VDD pmos_lvt l=20n nf=4 nfin=32 ; as above
Nru7 ru6 PG ru7 VDD pmos_lvt l=20n nf=4 nfin=32 ; as above
Nru8 ru7 PG ru8 VDD pmos_lvt l=20n nf=4 nfin=32 ; as above
Nru9 ru8 PG ru9 VDD pmos_lvt l=20n nf=4 nfin=32 ; as above
Nru10 ru9 PG ru10 VDD pmos_lvt l=20n nf=4 nfin=32 ; as above
Nru11 ru10 PG ru11 VDD pmos_lvt l=20n nf=4 nfin=32 ; as above
Nru12 ru11 PG ru12 VDD pmos_lvt l=20n nf=4 nfin=32 ; as above
Nru13 ru12 PG ru13 VDD pmos_lvt l=20n nf=4 nfin=32 ; as above
Nru14 ru13 PG ru14 VDD pmos_lvt l=20n nf=4 nfin=32 ; as above
Nru15 ru14 PG ru15 VDD pmos_lvt l=20n nf=4 nfin=32 ; as above
Nru16 ru15 PG VDD VDD pmos_lvt l=20n nf=4 nfin=32 ; as above
Nruc X VCP sur VDD pmos_lvt l=20n nfin=24 ; 24 fins: half of the steering device
Nrdc X VCN sdr VSS nmos_lvt l=20n nfin=24 ; 24 fins: half of the steering device
Nrd1 sdr NB rd1 VSS nmos_lvt l=20n nf=5 nfin=10 ; 50 fins, sixteen in series: half of the DN source
Nrd2 rd1 NB rd2 VSS nmos_lvt l=20n nf=5 nfin=10 ; as above
Nrd3 rd2 NB rd3 VSS nmos_lvt l=20n nf=5 nfin=10 ; as above
Nrd4 rd3 NB rd4 VSS nmos_lvt l=20n nf=5 nfin=10 ; as above
Nrd5 rd4 NB rd5 VSS nmos_lvt l=20n nf=5 nfin=10 ; as above
Nrd6 rd5 NB rd6 VSS nmos_lvt l=20n nf=5 nfin=10 ; as above
Nrd7 rd6 NB rd7 VSS nmos_lvt l=20n nf=5 nfin=10 ; as above
Nrd8 rd7 NB rd8 VSS nmos_lvt l=20n nf=5 nfin=10 ; as above
Nrd9 rd8 NB rd9 VSS nmos_lvt l=20n nf=5 nfin=10 ; as above
Nrd10 rd9 NB rd10 VSS nmos_lvt l=20n nf=5 nfin=10 ; as above
Nrd11 rd10 NB rd11 VSS nmos_lvt l=20n nf=5 nfin=10 ; as above
Nrd12 rd11 NB rd12 VSS nmos_lvt l=20n nf=5 nfin=10 ; as above
Nrd13 rd12 NB rd13 VSS nmos_lvt l=20n nf=5 nfin=10 ; as above
Nrd14 rd13 NB rd14 VSS nmos_lvt l=20n nf=5 nfin=10 ; as above
Nrd15 rd14 NB rd15 VSS nmos_lvt l=20n nf=5 nfin=10 ; as above
Nrd16 rd15 NB VSS VSS nmos_lvt l=20n nf=5 nfin=10 ; as above

* replica amplifier
* The pair and its loads are wide so that the offset stays near 2 mV, and the pair is slvt in
* weak inversion so that the tail keeps 0.1 V at the bottom of the window at ss, 105 C.
Nat tail IB ta VSS nmos_lvt l=20n nfin=8 ; 8 fins, two in series: about 8 uA at the IB diode's gate voltage
Nat2 ta IB VSS VSS nmos_lvt l=20n nfin=8 ; as above
Nax ad X ax VSS nmos_slvt l=20n nf=4 nfin=16 ; 64 fins, two in series: weak inversion (gm/ID 35 in the two-in-series nmos_slvt row at tt), 1.9 mV of offset across the pair
Nav NB VCTRL av VSS nmos_slvt l=20n nf=4 nfin=16 ; as above
Nald ad ad al VDD pmos_lvt l=20n nf=2 nfin=32 ; 64 fins, two in series: weak inversion, so NB can rise to within 0.15 V of VDD
Nald2 al ad VDD VDD pmos_lvt l=20n nf=2 nfin=32 ; as above
Nalo NB ad ao VDD pmos_lvt l=20n nf=2 nfin=32 ; as Nald
Nalo2 ao ad VDD VDD pmos_lvt l=20n nf=2 nfin=32 ; as above
Nax2 ax X tail VSS nmos_slvt l=20n nf=4 nfin=16 ; lower half of Nax
Nav2 av VCTRL tail VSS nmos_slvt l=20n nf=4 nfin=16 ; lower half of Nav

* replica loop compensation
* The capacitor goes across the replica DN stack, not from NB to VSS. The loop bandwidth is
* then the amplifier's gm over it and no longer follows the replica's gain, which falls
* fourfold or more at ss and at the window edges.
Cmiller NB mz {120f*cfactor} ; 120 fF: the 16-high DN gates load NB with about 0.12 pF, and the second pole gm2 x Cmiller / (C_NB x C_X + Cmiller x (C_NB + C_X)) must sit well above gm1 / Cmiller
Rzero mz X {5k*rfactor} ; 5 kohm: above 1/gm of the replica DN stack (3.7 kohm at tt), so the zero moves into the left half-plane

* UP and DN sources
Nsu1 sup PG su1 VDD pmos_lvt l=20n nf=8 nfin=32 ; 256 fins, sixteen in series: 72 uA at tt, 2.3 uA a fin in the two-in-series pmos_lvt row (gm/ID 12 at tt, 7.5 at ss with IB at 11.6 uA). Its VSG sets PG, and at 128 fins it was 0.12 V larger there
Nsu2 su1 PG su2 VDD pmos_lvt l=20n nf=8 nfin=32 ; as above
Nsu3 su2 PG su3 VDD pmos_lvt l=20n nf=8 nfin=32 ; as above
Nsu4 su3 PG su4 VDD pmos_lvt l=20n nf=8 nfin=32 ; as above
Nsu5 su4 PG su5 VDD pmos_lvt l=20n nf=8 nfin=32 ; as above
Nsu6 su5 PG su6 VDD pmos_lvt l=20n nf=8 nfin=32 ; as above
Nsu7 su6 PG su7 VDD pmos_lvt l=20n nf=8 nfin=32 ; as above
Nsu8 su7 PG su8 VDD pmos_lvt l=20n nf=8 nfin=32 ; as above
Nsu9 su8 PG su9 VDD pmos_lvt l=20n nf=8 nfin=32 ; as above
Nsu10 su9 PG su10 VDD pmos_lvt l=20n nf=8 nfin=32 ; as above
Nsu11 su10 PG su11 VDD pmos_lvt l=20n nf=8 nfin=32 ; as above
Nsu12 su11 PG su12 VDD pmos_lvt l=20n nf=8 nfin=32 ; as above
Nsu13 su12 PG su13 VDD pmos_lvt l=20n nf=8 nfin=32 ; as above
Nsu14 su13 PG su14 VDD pmos_lvt l=20n nf=8 nfin=32 ; as above
Nsu15 su14 PG su15 VDD pmos_lvt l=20n nf=8 nfin=32 ; as above
Nsu16 su15 PG VDD VDD pmos_lvt l=20n nf=8 nfin=32 ; as above
Nsd1 sdn NB sd1 VSS nmos_lvt l=20n nf=5 nfin=20 ; 100 fins, sixteen in series: 72 uA at tt, 5.8 uA a fin in the two-in-series nmos_lvt row (gm/ID 9.1 at tt). At 80 fins NB ran out of range at the bottom of the window at ss, 105 C with IB at 11.6 uA
Nsd2 sd1 NB sd2 VSS nmos_lvt l=20n nf=5 nfin=20 ; as above
Nsd3 sd2 NB sd3 VSS nmos_lvt l=20n nf=5 nfin=20 ; as above
Nsd4 sd3 NB sd4 VSS nmos_lvt l=20n nf=5 nfin=20 ; as above
Nsd5 sd4 NB sd5 VSS nmos_lvt l=20n nf=5 nfin=20 ; as above
Nsd6 sd5 NB sd6 VSS nmos_lvt l=20n nf=5 nfin=20 ; as above
Nsd7 sd6 NB sd7 VSS nmos_lvt l=20n nf=5 nfin=20 ; as above
Nsd8 sd7 NB sd8 VSS nmos_lvt l=20n nf=5 nfin=20 ; as above
Nsd9 sd8 NB sd9 VSS nmos_lvt l=20n nf=5 nfin=20 ; as above
Nsd10 sd9 NB sd10 VSS nmos_lvt l=20n nf=5 nfin=20 ; as above
Nsd11 sd10 NB sd11 VSS nmos_lvt l=20n nf=5 nfin=20 ; as above
Nsd12 sd11 NB sd12 VSS nmos_lvt l=20n nf=5 nfin=20 ; as above
Nsd13 sd12 NB sd13 VSS nmos_lvt l=20n nf=5 nfin=20 ; as above
Nsd14 sd13 NB sd14 VSS nmos_lvt l=20n nf=5 nfin=20 ; as above
Nsd15 sd14 NB sd15 VSS nmos_lvt l=20n nf=5 nfin=20 ; as above
Nsd16 sd15 NB VSS VSS nmos_lvt l=20n nf=5 nfin=20 ; as above

* We steer the current instead of switching it. The steering pair is also the cascode
* (its on level is VCP or VCN, not the rail), so sup and sdn stay put and the stack
* is two devices deep, which leaves headroom for the window at 0.665 V.
Nsupon VCTRL gupon sup VDD pmos_lvt l=20n nf=2 nfin=24 ; 48 fins: 1.5 uA a fin at 70 uA, gm/ID about 20 (pmos_lvt table at tt), wide because its threshold offset against the replica's moves sup
Nsupoff DUMP gupoff sup VDD pmos_lvt l=20n nf=2 nfin=24 ; 48 fins: the same as the output side so sup does not move
Nsdnon VCTRL gdnon sdn VSS nmos_lvt l=20n nf=2 nfin=24 ; 48 fins: 1.5 uA a fin at 70 uA, gm/ID about 22 (nmos_lvt table at tt), wide for the same reason as Nsupon
Nsdnoff DUMP gdnoff sdn VSS nmos_lvt l=20n nf=2 nfin=24 ; 48 fins: the same as the output side so sdn does not move

* dump level
* The off sides drain into DUMP, which a follower holds at VCTRL. With the rails as the dump,
* sup and sdn moved by 10 to 90 mV at every steering edge (most at the window ends at ss),
* and their charge went into VCTRL as a lock offset. Outside the windows both sides dump
* at once, so the follower supplies only their difference and the capacitor takes the pulses.
Ndt DUMP_T IB dt1 VSS nmos_lvt l=20n nfin=16 ; 16 fins, two in series: about 16 uA at the IB diode's gate voltage
Ndt2 dt1 IB VSS VSS nmos_lvt l=20n nfin=16 ; as above
Ndi dm VCTRL DUMP_T VSS nmos_slvt l=20n nfin=16 ; 16 fins: weak inversion like the servo pair, a few mV of offset is harmless here
Ndo DUMP DUMP DUMP_T VSS nmos_slvt l=20n nfin=16 ; as above
Ndld dm dm dl1 VDD pmos_lvt l=20n nfin=8 ; 8 fins, two in series: mirror load, 8 uA a side, 0.31 V under VDD at tt
Ndld2 dl1 dm VDD VDD pmos_lvt l=20n nfin=8 ; as above
Ndlo DUMP dm dl2 VDD pmos_lvt l=20n nfin=8 ; as Ndld
Ndlo2 dl2 dm VDD VDD pmos_lvt l=20n nfin=8 ; as above
Cdump DUMP VSS {2p*cfactor} ; 2 pF: a 20 ps net pulse of 70 uA moves DUMP by 0.7 mV

* UP's off side is driven from up inverted again rather than from upb. Both pairs then
* overlap at turn-on and leave a gap at turn-off, where the source node's charge goes to
* the dump, instead of UP alone dumping it into VCTRL at turn-on.
Nulp upl up VDD VDD pmos_lvt l=20n nfin=4 ; 4 fins: drives the 12 fins of the off-side driver
Nuln upl up VSS VSS nmos_lvt l=20n nfin=4 ; as above

* steering drivers, swinging between a rail and a cascode level
Ngupp gupon up VDD VDD pmos_lvt l=20n nfin=4 ; 4 fins: 48-fin gate in about 10 ps
Ngupn gupon up VCP VSS nmos_lvt l=20n nfin=8 ; 8 fins: its pull to VCP has less drive than the pull-up, and the two gates must cross near the middle
Ngufp gupoff upl VDD VDD pmos_lvt l=20n nfin=4 ; 4 fins: as above
Ngufn gupoff upl VCP VSS nmos_lvt l=20n nfin=8 ; as Ngupn
Ngdnp gdnon dnb VCN VDD pmos_lvt l=20n nfin=16 ; 16 fins: the pull to VCN has little drive, and the two DN gates must cross near the middle
Ngdnn gdnon dnb VSS VSS nmos_lvt l=20n nfin=4 ; 4 fins: 48-fin gate in about 10 ps
Ngdfp gdnoff dn VCN VDD pmos_lvt l=20n nfin=16 ; as Ngdnp
Ngdfn gdnoff dn VSS VSS nmos_lvt l=20n nfin=4 ; 4 fins: as above

Cw_d1 d1 VSS {cwire}
Cw_d2 d2 VSS {cwire}
Cw_d3 d3 VSS {cwire}
Cw_pulseb pulseb VSS {cwire}
Cw_pg1 pg1 VSS {cwire}
Cw_rst rst VSS {cwire}
Cw_rs1 rs1 VSS {cwire}
Cw_dac0 dac0 VSS {cwire}
Cw_dac1 dac1 VSS {cwire}
Cw_dac2 dac2 VSS {cwire}
Cw_dac3 dac3 VSS {cwire}
Cw_dac4 dac4 VSS {cwire}
Cw_PG PG VSS {cwire}
Cw_VCP VCP VSS {cwire}
Cw_spg spg VSS {cwire}
Cw_vcp1 vcp1 VSS {cwire}
Cw_VCN VCN VSS {cwire}
Cw_vcn0 vcn0 VSS {cwire}
Cw_vcn1 vcn1 VSS {cwire}
Cw_vcn2 vcn2 VSS {cwire}
Cw_sur sur VSS {cwire}
Cw_X X VSS {cwire}
Cw_sdr sdr VSS {cwire}
Cw_NB NB VSS {cwire}
Cw_mz mz VSS {cwire}
Cw_tail tail VSS {cwire}
Cw_ad ad VSS {cwire}
Cw_sup sup VSS {cwire}
Cw_DUMP DUMP VSS {cwire}
Cw_DUMP_T DUMP_T VSS {cwire}
Cw_dt1 dt1 VSS {cwire}
Cw_dm dm VSS {cwire}
Cw_dl1 dl1 VSS {cwire}
Cw_dl2 dl2 VSS {cwire}
Cw_sdn sdn VSS {cwire}
Cw_gupon gupon VSS {cwire}
Cw_gupoff gupoff VSS {cwire}
Cw_gdnon gdnon VSS {cwire}
Cw_gdnoff gdnoff VSS {cwire}
Cw_upl upl VSS {cwire}
Cw_upb upb VSS {cwire}
Cw_up up VSS {cwire}
Cw_dnb dnb VSS {cwire}
Cw_dn dn VSS {cwire}
Cw_ib1 ib1 VSS {cwire}
Cw_ib2 ib2 VSS {cwire}
Cw_ib3 ib3 VSS {cwire}
Cw_ib4 ib4 VSS {cwire}
Cw_ib5 ib5 VSS {cwire}
Cw_ib6 ib6 VSS {cwire}
Cw_ib7 ib7 VSS {cwire}
Cw_ib8 ib8 VSS {cwire}
Cw_ib9 ib9 VSS {cwire}
Cw_ib10 ib10 VSS {cwire}
Cw_ib11 ib11 VSS {cwire}
Cw_ib12 ib12 VSS {cwire}
Cw_ib13 ib13 VSS {cwire}
Cw_ib14 ib14 VSS {cwire}
Cw_ib15 ib15 VSS {cwire}
Cw_df1 df1 VSS {cwire}
Cw_df2 df2 VSS {cwire}
Cw_df3 df3 VSS {cwire}
Cw_df4 df4 VSS {cwire}
Cw_df5 df5 VSS {cwire}
Cw_df6 df6 VSS {cwire}
Cw_df7 df7 VSS {cwire}
Cw_df8 df8 VSS {cwire}
Cw_df9 df9 VSS {cwire}
Cw_df10 df10 VSS {cwire}
Cw_df11 df11 VSS {cwire}
Cw_df12 df12 VSS {cwire}
Cw_df13 df13 VSS {cwire}
Cw_df14 df14 VSS {cwire}
Cw_df15 df15 VSS {cwire}
Cw_d0_1 d0_1 VSS {cwire}
Cw_d0_2 d0_2 VSS {cwire}
Cw_d0_3 d0_3 VSS {cwire}
Cw_d0_4 d0_4 VSS {cwire}
Cw_d0_5 d0_5 VSS {cwire}
Cw_d0_6 d0_6 VSS {cwire}
Cw_d0_7 d0_7 VSS {cwire}
Cw_d0_8 d0_8 VSS {cwire}
Cw_d0_9 d0_9 VSS {cwire}
Cw_d0_10 d0_10 VSS {cwire}
Cw_d0_11 d0_11 VSS {cwire}
Cw_d0_12 d0_12 VSS {cwire}
Cw_d0_13 d0_13 VSS {cwire}
Cw_d0_14 d0_14 VSS {cwire}
Cw_d0_15 d0_15 VSS {cwire}
Cw_d1_1 d1_1 VSS {cwire}
Cw_d1_2 d1_2 VSS {cwire}
Cw_d1_3 d1_3 VSS {cwire}
Cw_d1_4 d1_4 VSS {cwire}
Cw_d1_5 d1_5 VSS {cwire}
Cw_d1_6 d1_6 VSS {cwire}
Cw_d1_7 d1_7 VSS {cwire}
Cw_d1_8 d1_8 VSS {cwire}
Cw_d1_9 d1_9 VSS {cwire}
Cw_d1_10 d1_10 VSS {cwire}
Cw_d1_11 d1_11 VSS {cwire}
Cw_d1_12 d1_12 VSS {cwire}
Cw_d1_13 d1_13 VSS {cwire}
Cw_d1_14 d1_14 VSS {cwire}
Cw_d1_15 d1_15 VSS {cwire}
Cw_d2_1 d2_1 VSS {cwire}
Cw_d2_2 d2_2 VSS {cwire}
Cw_d2_3 d2_3 VSS {cwire}
Cw_d2_4 d2_4 VSS {cwire}
Cw_d2_5 d2_5 VSS {cwire}
Cw_d2_6 d2_6 VSS {cwire}
Cw_d2_7 d2_7 VSS {cwire}
Cw_d2_8 d2_8 VSS {cwire}
Cw_d2_9 d2_9 VSS {cwire}
Cw_d2_10 d2_10 VSS {cwire}
Cw_d2_11 d2_11 VSS {cwire}
Cw_d2_12 d2_12 VSS {cwire}
Cw_d2_13 d2_13 VSS {cwire}
Cw_d2_14 d2_14 VSS {cwire}
Cw_d2_15 d2_15 VSS {cwire}
Cw_d3_1 d3_1 VSS {cwire}
Cw_d3_2 d3_2 VSS {cwire}
Cw_d3_3 d3_3 VSS {cwire}
Cw_d3_4 d3_4 VSS {cwire}
Cw_d3_5 d3_5 VSS {cwire}
Cw_d3_6 d3_6 VSS {cwire}
Cw_d3_7 d3_7 VSS {cwire}
Cw_d3_8 d3_8 VSS {cwire}
Cw_d3_9 d3_9 VSS {cwire}
Cw_d3_10 d3_10 VSS {cwire}
Cw_d3_11 d3_11 VSS {cwire}
Cw_d3_12 d3_12 VSS {cwire}
Cw_d3_13 d3_13 VSS {cwire}
Cw_d3_14 d3_14 VSS {cwire}
Cw_d3_15 d3_15 VSS {cwire}
Cw_d4_1 d4_1 VSS {cwire}
Cw_d4_2 d4_2 VSS {cwire}
Cw_d4_3 d4_3 VSS {cwire}
Cw_d4_4 d4_4 VSS {cwire}
Cw_d4_5 d4_5 VSS {cwire}
Cw_d4_6 d4_6 VSS {cwire}
Cw_d4_7 d4_7 VSS {cwire}
Cw_d4_8 d4_8 VSS {cwire}
Cw_d4_9 d4_9 VSS {cwire}
Cw_d4_10 d4_10 VSS {cwire}
Cw_d4_11 d4_11 VSS {cwire}
Cw_d4_12 d4_12 VSS {cwire}
Cw_d4_13 d4_13 VSS {cwire}
Cw_d4_14 d4_14 VSS {cwire}
Cw_d4_15 d4_15 VSS {cwire}
Cw_pr1 pr1 VSS {cwire}
Cw_pr2 pr2 VSS {cwire}
Cw_pr3 pr3 VSS {cwire}
Cw_pr4 pr4 VSS {cwire}
Cw_pr5 pr5 VSS {cwire}
Cw_pr6 pr6 VSS {cwire}
Cw_pr7 pr7 VSS {cwire}
Cw_pr8 pr8 VSS {cwire}
Cw_pr9 pr9 VSS {cwire}
Cw_pr10 pr10 VSS {cwire}
Cw_pr11 pr11 VSS {cwire}
Cw_pr12 pr12 VSS {cwire}
Cw_pr13 pr13 VSS {cwire}
Cw_pr14 pr14 VSS {cwire}
Cw_pr15 pr15 VSS {cwire}
Cw_vcpl vcpl VSS {cwire}
Cw_vcnl vcnl VSS {cwire}
Cw_ru1 ru1 VSS {cwire}
Cw_ru2 ru2 VSS {cwire}
Cw_ru3 ru3 VSS {cwire}
Cw_ru4 ru4 VSS {cwire}
Cw_ru5 ru5 VSS {cwire}
Cw_ru6 ru6 VSS {cwire}
Cw_ru7 ru7 VSS {cwire}
Cw_ru8 ru8 VSS {cwire}
Cw_ru9 ru9 VSS {cwire}
Cw_ru10 ru10 VSS {cwire}
Cw_ru11 ru11 VSS {cwire}
Cw_ru12 ru12 VSS {cwire}
Cw_ru13 ru13 VSS {cwire}
Cw_ru14 ru14 VSS {cwire}
Cw_ru15 ru15 VSS {cwire}
Cw_rd1 rd1 VSS {cwire}
Cw_rd2 rd2 VSS {cwire}
Cw_rd3 rd3 VSS {cwire}
Cw_rd4 rd4 VSS {cwire}
Cw_rd5 rd5 VSS {cwire}
Cw_rd6 rd6 VSS {cwire}
Cw_rd7 rd7 VSS {cwire}
Cw_rd8 rd8 VSS {cwire}
Cw_rd9 rd9 VSS {cwire}
Cw_rd10 rd10 VSS {cwire}
Cw_rd11 rd11 VSS {cwire}
Cw_rd12 rd12 VSS {cwire}
Cw_rd13 rd13 VSS {cwire}
Cw_rd14 rd14 VSS {cwire}
Cw_rd15 rd15 VSS {cwire}
Cw_ta ta VSS {cwire}
Cw_al al VSS {cwire}
Cw_ao ao VSS {cwire}
Cw_ax ax VSS {cwire}
Cw_av av VSS {cwire}
Cw_su1 su1 VSS {cwire}
Cw_su2 su2 VSS {cwire}
Cw_su3 su3 VSS {cwire}
Cw_su4 su4 VSS {cwire}
Cw_su5 su5 VSS {cwire}
Cw_su6 su6 VSS {cwire}
Cw_su7 su7 VSS {cwire}
Cw_su8 su8 VSS {cwire}
Cw_su9 su9 VSS {cwire}
Cw_su10 su10 VSS {cwire}
Cw_su11 su11 VSS {cwire}
Cw_su12 su12 VSS {cwire}
Cw_su13 su13 VSS {cwire}
Cw_su14 su14 VSS {cwire}
Cw_su15 su15 VSS {cwire}
Cw_sd1 sd1 VSS {cwire}
Cw_sd2 sd2 VSS {cwire}
Cw_sd3 sd3 VSS {cwire}
Cw_sd4 sd4 VSS {cwire}
Cw_sd5 sd5 VSS {cwire}
Cw_sd6 sd6 VSS {cwire}
Cw_sd7 sd7 VSS {cwire}
Cw_sd8 sd8 VSS {cwire}
Cw_sd9 sd9 VSS {cwire}
Cw_sd10 sd10 VSS {cwire}
Cw_sd11 sd11 VSS {cwire}
Cw_sd12 sd12 VSS {cwire}
Cw_sd13 sd13 VSS {cwire}
Cw_sd14 sd14 VSS {cwire}
Cw_sd15 sd15 VSS {cwire}
.ends pll_qpdcp
