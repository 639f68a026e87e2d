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
Npb IB IB VDD VDD pmos_lvt l=20n nfin=64 ; 64 fins: 0.16 uA a fin at 0.195 V (gm/ID 32 in the pmos_lvt table at tt), so a 2-fin unit is 0.3 uA
Ndf ND IB VDD VDD pmos_lvt l=20n nfin=26 ; 26 fins: the fixed part, 16 units of 2 fins less the compression trim
Nd0 dac0 IB VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: one unit
Nd1 dac1 IB VDD VDD pmos_lvt l=20n nfin=4 ; 4 fins: two units
Nd2 dac2 IB VDD VDD pmos_lvt l=20n nfin=8 ; 8 fins: four units
Nd3 dac3 IB VDD VDD pmos_lvt l=20n nfin=16 ; 16 fins: eight units
Nd4 dac4 IB VDD VDD pmos_lvt l=20n nfin=31 ; 31 fins: sixteen units less the compression trim
Nsw0 dac0 T0 ND VSS nmos_lvt l=20n nfin=1 ; 1 fin: full gate drive above ND, a few mV of drop
Nsw1 dac1 T1 ND VSS nmos_lvt l=20n nfin=1 ; as above
Nsw2 dac2 T2 ND VSS nmos_lvt l=20n nfin=1 ; as above
Nsw3 dac3 T3 ND VSS nmos_lvt l=20n nfin=2 ; 2 fins: 3 uA, a few mV of drop
Nsw4 dac4 T4 ND VSS nmos_lvt l=20n nfin=4 ; 4 fins: 13 mV of drop at 6 uA

* The mirrors below compress at high current, so the fixed part and the top bit are cut
* from 32 fins each to 26 and 31. Codes 0, 8, 16, 24 and 31 then sit within 2% of
* 70 uA x (16 + code) / 32 at tt.

* nMOS reference and its copy into the UP reference
Nnd1 ND ND nd1 VSS nmos_lvt l=20n nfin=20 ; 20 fins, two in series: 11 uA at 0.263 V (0.55 uA a fin in the two-in-series nmos_lvt row at tt)
Nnd2 nd1 ND VSS VSS nmos_lvt l=20n nfin=20 ; as above
Nmr1 PG ND mr1 VSS nmos_lvt l=20n nfin=16 ; 16 fins, two in series: four fifths of ND, 8.9 uA into PG at code 16
Nmr2 mr1 ND VSS VSS nmos_lvt l=20n nfin=16 ; as above

* UP reference, the UP source stack with its cascode, so the copy holds in triode
Npgc PG VCP spg VDD pmos_lvt l=20n nfin=3 ; 3 fins: the steering device's density, an eighth of 24
Npg1 spg PG pr1 VDD pmos_lvt l=20n nfin=4 ; 4 fins, four in series: an eighth of the UP source
Npg2 pr1 PG pr2 VDD pmos_lvt l=20n nfin=4 ; as above
Npg3 pr2 PG pr3 VDD pmos_lvt l=20n nfin=4 ; as above
Npg4 pr3 PG VDD VDD pmos_lvt l=20n nfin=4 ; as above
Cdpg PG VDD {1p*cfactor}

* cascode levels
Nvcpl VCP ND VSS VSS nmos_lvt l=20n nfin=7 ; 7 fins: 8 uA from ND
Nvcp1 VCP VCP vcp1 VDD pmos_lvt l=20n nfin=1 ; 1 fin, two in series: VSG 0.5 V at 8 uA (7.4 uA a fin at 0.5 V in the two-in-series pmos_lvt row at tt), which leaves the UP sources 0.19 V
Nvcp2 vcp1 VCP VDD VDD pmos_lvt l=20n nfin=1 ; as above
Nvcnl VCN IB VDD VDD pmos_lvt l=20n nfin=48 ; 48 fins: 7.5 uA from the unit current
Nvcn1 VCN VCN vcn1 VSS nmos_lvt l=20n nfin=1 ; 1 fin, three in series: VGS 0.5 V at 7.5 uA in the operating point at tt, which leaves the DN sources 0.2 V
Nvcn2 vcn1 VCN vcn2 VSS nmos_lvt l=20n nfin=1 ; as above
Nvcn3 vcn2 VCN VSS VSS nmos_lvt l=20n nfin=1 ; as above
Cdvcp VCP VDD {1p*cfactor}
Cdvcn VCN VSS {1p*cfactor}

* Replica leg at half scale, on the same gates as the output pair. The amplifier moves NB
* until the replica's middle node X sits at VCTRL, so Idn equals Iup at the actual VCTRL
* even with the sources in triode at the top and bottom of the window.
Nru1 ru1 PG VDD VDD pmos_lvt l=20n nfin=16 ; 16 fins: half of the UP source
Nru2 ru2 PG ru1 VDD pmos_lvt l=20n nfin=16 ; as above
Nru3 ru3 PG ru2 VDD pmos_lvt l=20n nfin=16 ; as above
Nru4 sur PG ru3 VDD pmos_lvt l=20n nfin=16 ; as above
Nruc X VCP sur VDD pmos_lvt l=20n nfin=12 ; 12 fins: half of the steering device
Nrdc X VCN sdr VSS nmos_lvt l=20n nfin=12 ; 12 fins: half of the steering device
Nrd4 sdr NB rd3 VSS nmos_lvt l=20n nfin=12 ; 12 fins: half of the DN source
Nrd3 rd3 NB rd2 VSS nmos_lvt l=20n nfin=12 ; as above
Nrd2 rd2 NB rd1 VSS nmos_lvt l=20n nfin=12 ; as above
Nrd1 rd1 NB VSS VSS nmos_lvt l=20n nfin=12 ; as above

* replica amplifier
Nat tail ND VSS VSS nmos_lvt l=20n nfin=3 ; 3 fins: 3.3 uA from ND
Nax ad X tail VSS nmos_slvt l=20n nfin=2 ; 2 fins: 0.8 uA a fin, gm/ID about 28 (nmos_slvt table at tt), slvt keeps the tail in saturation with VCTRL at 0.3 V
Nav NB VCTRL tail VSS nmos_slvt l=20n nfin=2 ; as above
Nald ad ad VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: mirror load, its diode sits within 10 mV of NB, so the offset stays near 2 mV
Nalo NB ad VDD VDD pmos_lvt l=20n nfin=1 ; as above

* replica loop compensation
* The capacitor goes across the replica DN stack, not from NB to VSS. The loop bandwidth is
* then the amplifier's gm over it and no longer follows the replica's gain, which falls
* fourfold or more at ss and at the window edges.
Cmiller NB X {30f*cfactor} ; 30 fF: 46 uS / 30 fF is 1.5 Grad/s at tt, and 20 fF still settles without ringing at ff

* UP and DN sources
Nsu1 su1 PG VDD VDD pmos_lvt l=20n nfin=32 ; 32 fins, four in series: 2.2 uA a fin at 70 uA (4.4 uA a fin, gm/ID 8.5, in the two-in-series pmos_lvt row at tt)
Nsu2 su2 PG su1 VDD pmos_lvt l=20n nfin=32 ; as above
Nsu3 su3 PG su2 VDD pmos_lvt l=20n nfin=32 ; as above
Nsu4 sup PG su3 VDD pmos_lvt l=20n nfin=32 ; as above
Nsd4 sdn NB sd3 VSS nmos_lvt l=20n nfin=24 ; 24 fins, four in series: 2.9 uA a fin at 70 uA (5.8 uA a fin, gm/ID 9, in the two-in-series nmos_lvt row at tt)
Nsd3 sd3 NB sd2 VSS nmos_lvt l=20n nfin=24 ; as above
Nsd2 sd2 NB sd1 VSS nmos_lvt l=20n nfin=24 ; as above
Nsd1 sd1 NB VSS VSS nmos_lvt l=20n nfin=24 ; as above

* We steer the current instead of switching it. The steering pair is also the cascode
* (its on level is VCP or VCN, not the rail), so sup and sdn stay put and the stack
* is two devices deep, which leaves headroom for the window at 0.665 V.
Nsupon VCTRL gupon sup VDD pmos_lvt l=20n nfin=24 ; 24 fins: 2.9 uA a fin at 70 uA, gm/ID about 15 (pmos_lvt table at tt)
Nsupoff VSS gupoff sup VDD pmos_lvt l=20n nfin=24 ; 24 fins: the same as the output side so sup does not move
Nsdnon VCTRL gdnon sdn VSS nmos_lvt l=20n nfin=24 ; 24 fins: 2.9 uA a fin at 70 uA, gm/ID about 18.5 (nmos_lvt table at tt)
Nsdnoff VDD gdnoff sdn VSS nmos_lvt l=20n nfin=24 ; 24 fins: the same as the output side so sdn does not move

* UP's off side is driven from up inverted again rather than from upb. Both pairs then
* overlap at turn-on and leave a gap at turn-off, where the source node's charge goes to
* the dump, instead of UP alone dumping it into VCTRL at turn-on.
Nulp upl up VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: drives one driver
Nuln upl up VSS VSS nmos_lvt l=20n nfin=1 ; as above

* steering drivers, swinging between a rail and a cascode level
Ngupp gupon up VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: 24-fin gate in about 10 ps
Ngupn gupon up VCP VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Ngufp gupoff upl VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Ngufn gupoff upl VCP VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Ngdnp gdnon dnb VCN VDD pmos_lvt l=20n nfin=4 ; 4 fins: DN's turn-on is its slow edge, and 4 fins bring the DN window to the UP window's length at tt
Ngdnn gdnon dnb VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: 24-fin gate in about 10 ps
Ngdfp gdnoff dn VCN VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Ngdfn gdnoff dn VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above

Cw_d1 d1 VSS {cwire}
Cw_d2 d2 VSS {cwire}
Cw_d3 d3 VSS {cwire}
Cw_pulseb pulseb VSS {cwire}
Cw_pg1 pg1 VSS {cwire}
Cw_rst rst VSS {cwire}
Cw_rs1 rs1 VSS {cwire}
Cw_ND ND VSS {cwire}
Cw_dac0 dac0 VSS {cwire}
Cw_dac1 dac1 VSS {cwire}
Cw_dac2 dac2 VSS {cwire}
Cw_dac3 dac3 VSS {cwire}
Cw_dac4 dac4 VSS {cwire}
Cw_nd1 nd1 VSS {cwire}
Cw_PG PG VSS {cwire}
Cw_mr1 mr1 VSS {cwire}
Cw_VCP VCP VSS {cwire}
Cw_spg spg VSS {cwire}
Cw_pr1 pr1 VSS {cwire}
Cw_pr2 pr2 VSS {cwire}
Cw_pr3 pr3 VSS {cwire}
Cw_vcp1 vcp1 VSS {cwire}
Cw_VCN VCN VSS {cwire}
Cw_vcn1 vcn1 VSS {cwire}
Cw_vcn2 vcn2 VSS {cwire}
Cw_ru1 ru1 VSS {cwire}
Cw_ru2 ru2 VSS {cwire}
Cw_ru3 ru3 VSS {cwire}
Cw_sur sur VSS {cwire}
Cw_X X VSS {cwire}
Cw_sdr sdr VSS {cwire}
Cw_NB NB VSS {cwire}
Cw_rd3 rd3 VSS {cwire}
Cw_rd2 rd2 VSS {cwire}
Cw_rd1 rd1 VSS {cwire}
Cw_tail tail VSS {cwire}
Cw_ad ad VSS {cwire}
Cw_su1 su1 VSS {cwire}
Cw_su2 su2 VSS {cwire}
Cw_su3 su3 VSS {cwire}
Cw_sup sup VSS {cwire}
Cw_sdn sdn VSS {cwire}
Cw_sd3 sd3 VSS {cwire}
Cw_sd2 sd2 VSS {cwire}
Cw_sd1 sd1 VSS {cwire}
Cw_gupon gupon VSS {cwire}
Cw_gupoff gupoff VSS {cwire}
Cw_gdnon gdnon VSS {cwire}
Cw_gdnoff gdnoff VSS {cwire}
Cw_upl upl VSS {cwire}
Cw_upb upb VSS {cwire}
Cw_up up VSS {cwire}
Cw_dnb dnb VSS {cwire}
Cw_dn dn VSS {cwire}
.ends pll_qpdcp
