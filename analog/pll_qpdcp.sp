* pll_qpdcp: quadrature phase detector merged with a cascoded charge pump

* edge-set flop with D tied high, cleared while RST is high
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
Nqip Q QB VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: drives one driver and the flop feedback in about 8 ps at tt
Nqin Q QB VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the pMOS

Cw_y Y VSS {cwire}
Cw_yb YB VSS {cwire}
Cw_y1 y1 VSS {cwire}
Cw_y2 y2 VSS {cwire}
Cw_q1 q1 VSS {cwire}
Cw_q2 q2 VSS {cwire}
.ends pll_qpdcp_dff

* pMOS unit source: four in series from VDD
.subckt pll_qpdcp_psrc D G VDD VSS nfin=1
Ns1 D G s1 VDD pmos_lvt l=20n nfin={nfin} ; one fin is 2.2 uA at gm/ID 5 (four in series, VSD 0.13 V), from the pmos_lvt table at tt
Ns2 s1 G s2 VDD pmos_lvt l=20n nfin={nfin} ; as above
Ns3 s2 G s3 VDD pmos_lvt l=20n nfin={nfin} ; as above
Ns4 s3 G VDD VDD pmos_lvt l=20n nfin={nfin} ; as above
Cw_s1 s1 VSS {cwire}
Cw_s2 s2 VSS {cwire}
Cw_s3 s3 VSS {cwire}
.ends pll_qpdcp_psrc

* nMOS unit source: six in series to VSS
.subckt pll_qpdcp_nsrc D G VSS nfin=1
Ns1 D G s1 VSS nmos_lvt l=20n nfin={nfin} ; one fin is 2.2 uA at gm/ID 5 (six in series, VDS 0.13 V), from the nmos_lvt table at tt
Ns2 s1 G s2 VSS nmos_lvt l=20n nfin={nfin} ; as above
Ns3 s2 G s3 VSS nmos_lvt l=20n nfin={nfin} ; as above
Ns4 s3 G s4 VSS nmos_lvt l=20n nfin={nfin} ; as above
Ns5 s4 G s5 VSS nmos_lvt l=20n nfin={nfin} ; as above
Ns6 s5 G VSS VSS nmos_lvt l=20n nfin={nfin} ; as above
Cw_s1 s1 VSS {cwire}
Cw_s2 s2 VSS {cwire}
Cw_s3 s3 VSS {cwire}
Cw_s4 s4 VSS {cwire}
Cw_s5 s5 VSS {cwire}
.ends pll_qpdcp_nsrc

* one trim bit: gates its pMOS and nMOS source groups on or off
.subckt pll_qpdcp_trim VDD VSS T PB NB GP GN
Ntip tb T VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: static input
Ntin tb T VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: static input
Npass GP T PB VSS nmos_lvt l=20n nfin=1 ; 1 fin: passes the pMOS bias (about 0.23 V) with 0.47 V of drive, no DC current
Npoff GP T VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: holds the pMOS group off
Nnpass GN tb NB VDD pmos_lvt l=20n nfin=1 ; 1 fin: passes the nMOS bias (about 0.46 V), no DC current
Nnoff GN tb VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: holds the nMOS group off
Cw_tb tb VSS {cwire}
.ends pll_qpdcp_trim

.subckt pll_qpdcp VDD VSS REF CKI CKQ EN IB T0 T1 T2 T3 T4 VCTRL

* reset pulse from the rising CKQ edge, held while EN is low
Nd1p d1 CKQ VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: delay stage, the chain sets the pulse width
Nd1n d1 CKQ VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: delay stage
Nd2p d2 d1 VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: delay stage
Nd2n d2 d1 VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: delay stage
Nd3p d3 d2 VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: delay stage
Nd3n d3 d2 VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: delay stage
Nd4p d4 d3 VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: delay stage
Nd4n d4 d3 VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: delay stage
Nd5p d5 d4 VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: delay stage
Nd5n d5 d4 VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: delay stage
Npgp pulseb CKQ VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: NAND of CKQ and its delayed inverse
Npgq pulseb d5 VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as above
Npgn1 pulseb CKQ pg1 VSS nmos_lvt l=20n nfin=2 ; 2 fins: series pair, equal to one 1-fin pull-down
Npgn2 pg1 d5 VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Nrsp1 rst pulseb VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: RST drives four gates of both flops in about 8 ps at tt
Nrsp2 rst EN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: EN is static
Nrsn1 rst pulseb rs1 VSS nmos_lvt l=20n nfin=2 ; 2 fins: series pair
Nrsn2 rs1 EN VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: series pair

* detector flops, UP from REF and DN from CKI
Xup VDD VSS REF rst up upb pll_qpdcp_dff
Xdn VDD VSS CKI rst dn dnb pll_qpdcp_dff

* bias: IB into a cascoded pMOS reference, a pMOS leg into the cascoded nMOS reference
Xpref1 pr1 IB VDD VSS pll_qpdcp_psrc nfin=9
Xpref2 pr IB pr1 VSS pll_qpdcp_psrc nfin=9
Nprefc IB VCP pr VDD pmos_lvt l=20n nfin=4 ; 4 fins: the steering device's density, so the reference sees the same VSD
Xpleg pl IB VDD VSS pll_qpdcp_psrc nfin=16
Nplegc NB VCP pl VDD pmos_lvt l=20n nfin=12 ; 12 fins: the steering device's density at 35 uA
Nnrefc NB VCN nr VSS nmos_lvt l=20n nfin=12 ; 12 fins: the steering device's density at 35 uA
Xnref nr NB VSS pll_qpdcp_nsrc nfin=16

* cascode gate levels, one gm/ID 5 diode each
* VCP is taken from VCN, not from NB, because NB needs VCP to conduct and a loop
* through NB would rest with no current. Everything here hangs from IB.
Nvcnl1 VCN IB vcn3 VDD pmos_lvt l=20n nfin=1 ; 1 fin, two in series: 4.3 uA at the pMOS unit bias
Nvcnl2 vcn3 IB VDD VDD pmos_lvt l=20n nfin=1 ; as above
Nvcnd1 VCN VCN vcn1 VSS nmos_lvt l=20n nfin=1 ; 1 fin, three in series: VGS 0.46 V at 4.3 uA
Nvcnd2 vcn1 VCN vcn2 VSS nmos_lvt l=20n nfin=1 ; as above
Nvcnd3 vcn2 VCN VSS VSS nmos_lvt l=20n nfin=1 ; as above
Nvcpd1 VCP VCP vcp1 VDD pmos_lvt l=20n nfin=1 ; 1 fin, two in series: VSG 0.47 V at 4.3 uA, so the sources see about 0.12 V
Nvcpd2 vcp1 VCP VDD VDD pmos_lvt l=20n nfin=1 ; as above
Nvcpl1 VCP VCN vcp2 VSS nmos_lvt l=20n nfin=1 ; 1 fin, three in series: mirrors the VCN diode
Nvcpl2 vcp2 VCN vcp3 VSS nmos_lvt l=20n nfin=1 ; as above
Nvcpl3 vcp3 VCN VSS VSS nmos_lvt l=20n nfin=1 ; as above

* Each steering edge pulls gate charge from VCP or VCN, so both carry a decoupling
* capacitor, and so do the mirror gates, which run across the whole source array.
Cdpb IB VDD {0.5p*cfactor}
Cdnb NB VSS {0.5p*cfactor}
Cdvcp VCP VDD {1p*cfactor}
Cdvcn VCN VSS {1p*cfactor}

* trim groups
Xt0 VDD VSS T0 IB NB gp0 gn0 pll_qpdcp_trim
Xt1 VDD VSS T1 IB NB gp1 gn1 pll_qpdcp_trim
Xt2 VDD VSS T2 IB NB gp2 gn2 pll_qpdcp_trim
Xt3 VDD VSS T3 IB NB gp3 gn3 pll_qpdcp_trim
Xt4 VDD VSS T4 IB NB gp4 gn4 pll_qpdcp_trim

* UP sources, 16 units always on plus the trim groups
Xupa sup IB VDD VSS pll_qpdcp_psrc nfin=16
Xup0 sup gp0 VDD VSS pll_qpdcp_psrc nfin=1
Xup1 sup gp1 VDD VSS pll_qpdcp_psrc nfin=2
Xup2 sup gp2 VDD VSS pll_qpdcp_psrc nfin=4
Xup3 sup gp3 VDD VSS pll_qpdcp_psrc nfin=8
Xup4 sup gp4 VDD VSS pll_qpdcp_psrc nfin=16

* DN sources
Xdna sdn NB VSS pll_qpdcp_nsrc nfin=16
Xdn0 sdn gn0 VSS pll_qpdcp_nsrc nfin=1
Xdn1 sdn gn1 VSS pll_qpdcp_nsrc nfin=2
Xdn2 sdn gn2 VSS pll_qpdcp_nsrc nfin=4
Xdn3 sdn gn3 VSS pll_qpdcp_nsrc nfin=8
Xdn4 sdn gn4 VSS pll_qpdcp_nsrc nfin=16

* We steer the current instead of switching it. The steering pair is also the cascode
* (its on level is VCP or VCN, not the rail), so sup and sdn stay put and the stack
* is two devices deep, which leaves headroom for the window at 0.665 V.
Nsupon VCTRL gupon sup VDD pmos_lvt l=20n nfin=24 ; 24 fins: 2.9 uA a fin at 70 uA, gm/ID about 12, VSD sat near 0.06 V
Nsupoff VSS gupoff sup VDD pmos_lvt l=20n nfin=24 ; 24 fins: the same as the output side so sup does not move
Nsdnon VCTRL gdnon sdn VSS nmos_lvt l=20n nfin=24 ; 24 fins: 2.9 uA a fin at 70 uA, gm/ID about 12
Nsdnoff VDD gdnoff sdn VSS nmos_lvt l=20n nfin=24 ; 24 fins: the same as the output side so sdn does not move

* steering drivers, swinging between a rail and a cascode level
Ngupp gupon up VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: 24-fin gate in about 10 ps
Ngupn gupon up VCP VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Ngufp gupoff upb VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Ngufn gupoff upb VCP VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Ngdnp gdnon dnb VCN VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Ngdnn gdnon dnb VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Ngdfp gdnoff dn VCN VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Ngdfn gdnoff dn VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above

Cw_d1 d1 VSS {cwire}
Cw_d2 d2 VSS {cwire}
Cw_d3 d3 VSS {cwire}
Cw_d4 d4 VSS {cwire}
Cw_d5 d5 VSS {cwire}
Cw_pulseb pulseb VSS {cwire}
Cw_pg1 pg1 VSS {cwire}
Cw_rst rst VSS {cwire}
Cw_rs1 rs1 VSS {cwire}
Cw_up up VSS {cwire}
Cw_upb upb VSS {cwire}
Cw_dn dn VSS {cwire}
Cw_dnb dnb VSS {cwire}
Cw_PB IB VSS {cwire}
Cw_NB NB VSS {cwire}
Cw_pr1 pr1 VSS {cwire}
Cw_pr pr VSS {cwire}
Cw_pl pl VSS {cwire}
Cw_nr nr VSS {cwire}
Cw_VCP VCP VSS {cwire}
Cw_VCN VCN VSS {cwire}
Cw_vcp1 vcp1 VSS {cwire}
Cw_vcp2 vcp2 VSS {cwire}
Cw_vcp3 vcp3 VSS {cwire}
Cw_vcn1 vcn1 VSS {cwire}
Cw_vcn2 vcn2 VSS {cwire}
Cw_vcn3 vcn3 VSS {cwire}
Cw_gp0 gp0 VSS {cwire}
Cw_gp1 gp1 VSS {cwire}
Cw_gp2 gp2 VSS {cwire}
Cw_gp3 gp3 VSS {cwire}
Cw_gp4 gp4 VSS {cwire}
Cw_gn0 gn0 VSS {cwire}
Cw_gn1 gn1 VSS {cwire}
Cw_gn2 gn2 VSS {cwire}
Cw_gn3 gn3 VSS {cwire}
Cw_gn4 gn4 VSS {cwire}
Cw_sup sup VSS {cwire}
Cw_sdn sdn VSS {cwire}
Cw_gupon gupon VSS {cwire}
Cw_gupoff gupoff VSS {cwire}
Cw_gdnon gdnon VSS {cwire}
Cw_gdnoff gdnoff VSS {cwire}
.ends pll_qpdcp
