* pll_bias: weak-inversion beta multiplier, pump bias sources and the VMID buffer
.subckt pll_bias VDD VSS PDN IB_CP IB_FD VMID

* beta multiplier core
* The pMOS devices are long stacks in moderate inversion and the nMOS pair is wide, so the
* current holds to about 2 % under mismatch. Every pMOS copy below is the same stack.
* The pg stacks hang from switched supplies. In power-down the headers open and pg goes to
* VSS, so every stack conducts with no voltage across it instead of holding the supply across
* twelve off devices, whose inner nodes the simulator cannot solve at ss, 0 C.
Np1_1 ng pg p1_1 VDD pmos_lvt l=20n nfin=16 ; 16 fins, 12 in series: 10 uA, 3.8 uA a fin in the two-in-series pmos_lvt row (gm/ID 9.5 at tt)
Np1_2 p1_1 pg p1_2 VDD pmos_lvt l=20n nfin=16 ; as above
Np1_3 p1_2 pg p1_3 VDD pmos_lvt l=20n nfin=16 ; as above
Np1_4 p1_3 pg p1_4 VDD pmos_lvt l=20n nfin=16 ; as above
Np1_5 p1_4 pg p1_5 VDD pmos_lvt l=20n nfin=16 ; as above
Np1_6 p1_5 pg p1_6 VDD pmos_lvt l=20n nfin=16 ; as above
Np1_7 p1_6 pg p1_7 VDD pmos_lvt l=20n nfin=16 ; as above
Np1_8 p1_7 pg p1_8 VDD pmos_lvt l=20n nfin=16 ; as above
Np1_9 p1_8 pg p1_9 VDD pmos_lvt l=20n nfin=16 ; as above
Np1_10 p1_9 pg p1_10 VDD pmos_lvt l=20n nfin=16 ; as above
Np1_11 p1_10 pg p1_11 VDD pmos_lvt l=20n nfin=16 ; as above
Np1_12 p1_11 pg vsw VDD pmos_lvt l=20n nfin=16 ; as above
Np2_1 pg pg p2_1 VDD pmos_lvt l=20n nfin=16 ; matches Np1
Np2_2 p2_1 pg p2_2 VDD pmos_lvt l=20n nfin=16 ; as above
Np2_3 p2_2 pg p2_3 VDD pmos_lvt l=20n nfin=16 ; as above
Np2_4 p2_3 pg p2_4 VDD pmos_lvt l=20n nfin=16 ; as above
Np2_5 p2_4 pg p2_5 VDD pmos_lvt l=20n nfin=16 ; as above
Np2_6 p2_5 pg p2_6 VDD pmos_lvt l=20n nfin=16 ; as above
Np2_7 p2_6 pg p2_7 VDD pmos_lvt l=20n nfin=16 ; as above
Np2_8 p2_7 pg p2_8 VDD pmos_lvt l=20n nfin=16 ; as above
Np2_9 p2_8 pg p2_9 VDD pmos_lvt l=20n nfin=16 ; as above
Np2_10 p2_9 pg p2_10 VDD pmos_lvt l=20n nfin=16 ; as above
Np2_11 p2_10 pg p2_11 VDD pmos_lvt l=20n nfin=16 ; as above
Np2_12 p2_11 pg vsw VDD pmos_lvt l=20n nfin=16 ; as above
Nn1 ng ng nn1 VSS nmos_lvt l=20n nf=4 nfin=24 ; 96 fins, two in series: 0.1 uA a fin, gm/ID 36 (weak inversion) in the two-in-series nmos_lvt row at tt
Nn1b nn1 ng VSS VSS nmos_lvt l=20n nf=4 nfin=24 ; as above
Nn2 pg ng nn2 VSS nmos_lvt l=20n nf=32 nfin=24 ; K = 8 copies of Nn1
Nn2b nn2 ng nr VSS nmos_lvt l=20n nf=32 nfin=24 ; as above
Rb nr VSS {6.7k*rfactor}

* copy into a stacked diode for the VMID amplifier and the start-up
Np3_1 nd pg p3_1 VDD pmos_lvt l=20n nfin=16 ; matches Np1, 10 uA
Np3_2 p3_1 pg p3_2 VDD pmos_lvt l=20n nfin=16 ; as above
Np3_3 p3_2 pg p3_3 VDD pmos_lvt l=20n nfin=16 ; as above
Np3_4 p3_3 pg p3_4 VDD pmos_lvt l=20n nfin=16 ; as above
Np3_5 p3_4 pg p3_5 VDD pmos_lvt l=20n nfin=16 ; as above
Np3_6 p3_5 pg p3_6 VDD pmos_lvt l=20n nfin=16 ; as above
Np3_7 p3_6 pg p3_7 VDD pmos_lvt l=20n nfin=16 ; as above
Np3_8 p3_7 pg p3_8 VDD pmos_lvt l=20n nfin=16 ; as above
Np3_9 p3_8 pg p3_9 VDD pmos_lvt l=20n nfin=16 ; as above
Np3_10 p3_9 pg p3_10 VDD pmos_lvt l=20n nfin=16 ; as above
Np3_11 p3_10 pg p3_11 VDD pmos_lvt l=20n nfin=16 ; as above
Np3_12 p3_11 pg vsw VDD pmos_lvt l=20n nfin=16 ; as above
Nd1 nd nd nd1 VSS nmos_lvt l=20n nfin=16 ; 16 fins, eight in series: the W/L of a two-high 4-fin diode, so 10 uA at nd 0.34 V as before, on sixteen times the area for the copies in Nsb
Nd2 nd1 nd nd2 VSS nmos_lvt l=20n nfin=16 ; as above
Nd3 nd2 nd nd3 VSS nmos_lvt l=20n nfin=16 ; as above
Nd4 nd3 nd nd4 VSS nmos_lvt l=20n nfin=16 ; as above
Nd5 nd4 nd nd5 VSS nmos_lvt l=20n nfin=16 ; as above
Nd6 nd5 nd nd6 VSS nmos_lvt l=20n nfin=16 ; as above
Nd7 nd6 nd nd7 VSS nmos_lvt l=20n nfin=16 ; as above
Nd8 nd7 nd VSS VSS nmos_lvt l=20n nfin=16 ; as above

* pump bias sources, each into the diode at its pump's IB
* Each source has its own header, so that in power-down the keep-alive current below
* cannot flow back through the conducting stack into the core.
Ncp1 IB_CP pg cp1 VDD pmos_lvt l=20n nfin=16 ; matches Np1, 10 uA
Ncp2 cp1 pg cp2 VDD pmos_lvt l=20n nfin=16 ; as above
Ncp3 cp2 pg cp3 VDD pmos_lvt l=20n nfin=16 ; as above
Ncp4 cp3 pg cp4 VDD pmos_lvt l=20n nfin=16 ; as above
Ncp5 cp4 pg cp5 VDD pmos_lvt l=20n nfin=16 ; as above
Ncp6 cp5 pg cp6 VDD pmos_lvt l=20n nfin=16 ; as above
Ncp7 cp6 pg cp7 VDD pmos_lvt l=20n nfin=16 ; as above
Ncp8 cp7 pg cp8 VDD pmos_lvt l=20n nfin=16 ; as above
Ncp9 cp8 pg cp9 VDD pmos_lvt l=20n nfin=16 ; as above
Ncp10 cp9 pg cp10 VDD pmos_lvt l=20n nfin=16 ; as above
Ncp11 cp10 pg cp11 VDD pmos_lvt l=20n nfin=16 ; as above
Ncp12 cp11 pg vsw_cp VDD pmos_lvt l=20n nfin=16 ; as above
Nfd1 IB_FD pg fd1 VDD pmos_lvt l=20n nfin=16 ; matches Np1, 10 uA
Nfd2 fd1 pg fd2 VDD pmos_lvt l=20n nfin=16 ; as above
Nfd3 fd2 pg fd3 VDD pmos_lvt l=20n nfin=16 ; as above
Nfd4 fd3 pg fd4 VDD pmos_lvt l=20n nfin=16 ; as above
Nfd5 fd4 pg fd5 VDD pmos_lvt l=20n nfin=16 ; as above
Nfd6 fd5 pg fd6 VDD pmos_lvt l=20n nfin=16 ; as above
Nfd7 fd6 pg fd7 VDD pmos_lvt l=20n nfin=16 ; as above
Nfd8 fd7 pg fd8 VDD pmos_lvt l=20n nfin=16 ; as above
Nfd9 fd8 pg fd9 VDD pmos_lvt l=20n nfin=16 ; as above
Nfd10 fd9 pg fd10 VDD pmos_lvt l=20n nfin=16 ; as above
Nfd11 fd10 pg fd11 VDD pmos_lvt l=20n nfin=16 ; as above
Nfd12 fd11 pg vsw_fd VDD pmos_lvt l=20n nfin=16 ; as above

* start-up
Nsp1 sa PDN VDD VDD pmos_rvt l=20n nfin=1 ; cuts the sense path in power-down
Nsp2 sb nd sa VDD pmos_rvt l=20n nfin=1 ; weak pull-up, two in series to keep it under 1 uA once nd is up (0.9 uA in the pmos_rvt two-in-series table at tt)
Nsp3 st nd sb VDD pmos_rvt l=20n nfin=1 ; lower half
Nsn st nd VSS VSS nmos_slvt l=20n nfin=2 ; outpulls Nsp2 once nd passes 0.22 V, from the nmos_slvt and pmos_rvt two-in-series tables at tt
Nsoff st PDN VSS VSS nmos_lvt l=20n nfin=2 ; holds st low in power-down
Nsinj pg st VSS VSS nmos_lvt l=20n nfin=2 ; pulls pg down while st is high

* switched supplies
Nhd vsw PDN VDD VDD pmos_lvt l=20n nf=4 nfin=16 ; 64 fins for the 32.5 uA of Np1, Np2, Np3 and Nst: 0.5 uA a fin, 3 mV of drop at tt
Nhd_cp vsw_cp PDN VDD VDD pmos_lvt l=20n nfin=20 ; 20 fins for 10 uA: 0.5 uA a fin as Nhd, so the copy sees the core's drop
Nhd_fd vsw_fd PDN VDD VDD pmos_lvt l=20n nfin=20 ; as Nhd_cp

* pump keep-alive
* In power-down each pump's IB takes about 0.25 uA through a resistor, so every stack in the
* pumps keeps a defined bias. At zero current they have no operating point that the
* simulator can find, and the pumps wake from a few percent of their current.
Nka_cp ka_cp pdnb VDD VDD pmos_rvt l=20n nfin=1 ; rvt: its leakage into IB_CP in operation stays under 0.1 % of IB
Nka_fd ka_fd pdnb VDD VDD pmos_rvt l=20n nfin=1 ; as Nka_cp
Rka_cp ka_cp IB_CP {2meg*rfactor}
Rka_fd ka_fd IB_FD {2meg*rfactor}

* power-down
Npi pdnb PDN VDD VDD pmos_lvt l=20n nfin=1 ; logic inverter, no load
Nni pdnb PDN VSS VSS nmos_lvt l=20n nfin=1 ; logic inverter, no load
Npd_ng ng PDN VSS VSS nmos_lvt l=20n nfin=2 ; discharges ng
Npd_pg pg PDN VSS VSS nmos_lvt l=20n nfin=2 ; discharges pg, so every pg stack conducts
Npd_nd nd PDN VSS VSS nmos_lvt l=20n nfin=2 ; discharges nd

* VMID reference
Rt VDD vref {1meg*rfactor}
Rl vref vb {1meg*rfactor}
Nvb vb pdnb VSS VSS nmos_lvt l=20n nfin=4 ; 0.35 uA: 4 fins keep vref within 0.3 mV of VDD/2, where 1 fin put it 1 mV above

* VMID error amplifier
* Two stages, so that the class-AB string's bias imbalance at x meets the second stage and reaches
* VMID divided by the first stage's gain. The first stage's output y then sits at its mirror
* diode md, so the pair and the loads run at equal drain voltages.
Nt1 tail nd t1 VSS nmos_lvt l=20n nfin=4 ; 4 fins, eight in series: a quarter of the Nd stack, 2.5 uA
Nt2 t1 nd t2 VSS nmos_lvt l=20n nfin=4 ; as above
Nt3 t2 nd t3 VSS nmos_lvt l=20n nfin=4 ; as above
Nt4 t3 nd t4 VSS nmos_lvt l=20n nfin=4 ; as above
Nt5 t4 nd t5 VSS nmos_lvt l=20n nfin=4 ; as above
Nt6 t5 nd t6 VSS nmos_lvt l=20n nfin=4 ; as above
Nt7 t6 nd t7 VSS nmos_lvt l=20n nfin=4 ; as above
Nt8 t7 nd VSS VSS nmos_lvt l=20n nfin=4 ; as above
Nia y vref tail VSS nmos_slvt l=20n nf=8 nfin=16 ; 128 fins: 10 nA a fin, gm/ID 37 in the nmos_slvt table at tt, 1.3 mV of offset a side
Nib md VMID tail VSS nmos_slvt l=20n nf=8 nfin=16 ; matches Nia
Nla md md la VDD pmos_rvt l=20n nf=8 nfin=16 ; 128 fins, two in series: mirror diode, 0.9 mV a side; rvt for 0.13 to 0.22 V of VSG at 10 nA a fin (pmos_rvt two-in-series tables at ss and ff), where lvt left 0.07 V at 105 C, under the 4 kT/q that saturation needs
Nla2 la md VDD VDD pmos_rvt l=20n nf=8 nfin=16 ; as above
Nlb y md lb VDD pmos_rvt l=20n nf=8 nfin=16 ; matches Nla, raises y when VMID is high
Nlb2 lb md VDD VDD pmos_rvt l=20n nf=8 nfin=16 ; as above
Ncs x y cs VDD pmos_rvt l=20n nf=16 nfin=16 ; 256 fins, two in series: twice Nla at its density, so it carries the tail's 2.5 uA with y at md
Ncs2 cs y VDD VDD pmos_rvt l=20n nf=16 nfin=16 ; as above
Nk1 x nd k1 VSS nmos_lvt l=20n nfin=4 ; second stage's sink, as the tail, 2.5 uA
Nk2 k1 nd k2 VSS nmos_lvt l=20n nfin=4 ; as above
Nk3 k2 nd k3 VSS nmos_lvt l=20n nfin=4 ; as above
Nk4 k3 nd k4 VSS nmos_lvt l=20n nfin=4 ; as above
Nk5 k4 nd k5 VSS nmos_lvt l=20n nfin=4 ; as above
Nk6 k5 nd k6 VSS nmos_lvt l=20n nfin=4 ; as above
Nk7 k6 nd k7 VSS nmos_lvt l=20n nfin=4 ; as above
Nk8 k7 nd VSS VSS nmos_lvt l=20n nfin=4 ; as above
* Miller capacitor from VMID, not from x: the integrating node is then VMID itself, x stays fast
* for the slew boost, and the loop keeps 65 deg of phase margin with the filter on VMID.
Cc VMID y {0.3p*cfactor}

* class-AB output
Nst1 gn pg st_1 VDD pmos_lvt l=20n nfin=4 ; 4 fins, 12 in series: a quarter of Np1, 2.5 uA
Nst2 st_1 pg st_2 VDD pmos_lvt l=20n nfin=4 ; as above
Nst3 st_2 pg st_3 VDD pmos_lvt l=20n nfin=4 ; as above
Nst4 st_3 pg st_4 VDD pmos_lvt l=20n nfin=4 ; as above
Nst5 st_4 pg st_5 VDD pmos_lvt l=20n nfin=4 ; as above
Nst6 st_5 pg st_6 VDD pmos_lvt l=20n nfin=4 ; as above
Nst7 st_6 pg st_7 VDD pmos_lvt l=20n nfin=4 ; as above
Nst8 st_7 pg st_8 VDD pmos_lvt l=20n nfin=4 ; as above
Nst9 st_8 pg st_9 VDD pmos_lvt l=20n nfin=4 ; as above
Nst10 st_9 pg st_10 VDD pmos_lvt l=20n nfin=4 ; as above
Nst11 st_10 pg st_11 VDD pmos_lvt l=20n nfin=4 ; as above
Nst12 st_11 pg vsw VDD pmos_lvt l=20n nfin=4 ; as above
Ndn gn gn x VSS nmos_slvt l=20n nfin=4 ; level shift up, weak inversion at 2.5 uA
Ndp gp gp x VDD pmos_slvt l=20n nfin=4 ; level shift down, weak inversion at 2.5 uA
* Any difference between the Nst and Nsb currents flows into x and is taken up by the second
* stage. Nsb and the Nd stack keep their area from the single-stage amplifier, where a 1-fin
* two-high Nsb gave 7.1 mV of the 8.4 mV sigma of VMID at ss, 0 C.
Nsb1 gp nd nsb1 VSS nmos_lvt l=20n nfin=4 ; 4 fins, eight in series: a quarter of the Nd stack, 2.5 uA
Nsb2 nsb1 nd nsb2 VSS nmos_lvt l=20n nfin=4 ; as above
Nsb3 nsb2 nd nsb3 VSS nmos_lvt l=20n nfin=4 ; as above
Nsb4 nsb3 nd nsb4 VSS nmos_lvt l=20n nfin=4 ; as above
Nsb5 nsb4 nd nsb5 VSS nmos_lvt l=20n nfin=4 ; as above
Nsb6 nsb5 nd nsb6 VSS nmos_lvt l=20n nfin=4 ; as above
Nsb7 nsb6 nd nsb7 VSS nmos_lvt l=20n nfin=4 ; as above
Nsb8 nsb7 nd VSS VSS nmos_lvt l=20n nfin=4 ; as above
Non VDD gn VMID VSS nmos_slvt l=20n nfin=24 ; 6 x Ndn: 15 uA quiescent, 1.0 mA at full gate drive (nmos_slvt table at tt)
Nop VSS gp VMID VDD pmos_slvt l=20n nfin=24 ; 6 x Ndp

* slew boost
Nup_sense bp x VMID VSS nmos_slvt l=20n nfin=2 ; slvt: takes over from Non once x runs 0.1 V above VMID
Nup_load1 bp pg ul1 VDD pmos_lvt l=20n nfin=4 ; as Nst, 2.5 uA, holds the boost off at rest
Nup_load2 ul1 pg ul2 VDD pmos_lvt l=20n nfin=4 ; as above
Nup_load3 ul2 pg ul3 VDD pmos_lvt l=20n nfin=4 ; as above
Nup_load4 ul3 pg ul4 VDD pmos_lvt l=20n nfin=4 ; as above
Nup_load5 ul4 pg ul5 VDD pmos_lvt l=20n nfin=4 ; as above
Nup_load6 ul5 pg ul6 VDD pmos_lvt l=20n nfin=4 ; as above
Nup_load7 ul6 pg ul7 VDD pmos_lvt l=20n nfin=4 ; as above
Nup_load8 ul7 pg ul8 VDD pmos_lvt l=20n nfin=4 ; as above
Nup_load9 ul8 pg ul9 VDD pmos_lvt l=20n nfin=4 ; as above
Nup_load10 ul9 pg ul10 VDD pmos_lvt l=20n nfin=4 ; as above
Nup_load11 ul10 pg ul11 VDD pmos_lvt l=20n nfin=4 ; as above
Nup_load12 ul11 pg VDD VDD pmos_lvt l=20n nfin=4 ; as above
Nboost_up VMID bp VDD VDD pmos_lvt l=20n nf=4 nfin=16 ; 64 fins: about 1.2 mA at full drive, from the pmos_lvt table at ss
Ndn_sense bn x VMID VDD pmos_slvt l=20n nfin=2 ; slvt: takes over from Nop once x runs 0.1 V below VMID
Ndn_load bn nd VSS VSS nmos_lvt l=20n nfin=1 ; about 5.2 uA (nmos_lvt table at tt), holds the boost off at rest
Nboost_dn VMID bn VSS VSS nmos_lvt l=20n nf=4 nfin=16 ; 64 fins, as Nboost_up

* output off in power-down
Npd_y y pdnb VDD VDD pmos_lvt l=20n nfin=2 ; turns Ncs off in power-down
Npd_tail tail PDN VSS VSS nmos_lvt l=20n nfin=2 ; keeps the tail stack's eight devices free of the supply, as the pg stacks; a floating tail rose to VDD and the bias start deck stopped at ss, 105 C
* VMID is left floating here, so the preset switches see almost no drain-source voltage and the held filter voltage does not leak into a grounded VMID.
Npd_gn gn PDN VSS VSS nmos_lvt l=20n nfin=2 ; turns Non off in power-down
Npd_gp gp pdnb VDD VDD pmos_lvt l=20n nfin=2 ; turns Nop off in power-down
Npd_x x PDN VSS VSS nmos_lvt l=20n nfin=2 ; keeps both boost senses off
Npd_bp bp pdnb VDD VDD pmos_lvt l=20n nfin=2 ; turns Nboost_up off
Npd_bn bn PDN VSS VSS nmos_lvt l=20n nfin=2 ; turns Nboost_dn off

* wire loads
Cw_ng ng VSS {cwire}
Cw_pg pg VSS {cwire}
Cw_nr nr VSS {cwire}
Cw_nd nd VSS {cwire}
Cw_nd1 nd1 VSS {cwire}
Cw_nd2 nd2 VSS {cwire}
Cw_nd3 nd3 VSS {cwire}
Cw_nd4 nd4 VSS {cwire}
Cw_nd5 nd5 VSS {cwire}
Cw_nd6 nd6 VSS {cwire}
Cw_nd7 nd7 VSS {cwire}
Cw_sa sa VSS {cwire}
Cw_sb sb VSS {cwire}
Cw_st st VSS {cwire}
Cw_pdnb pdnb VSS {cwire}
Cw_vref vref VSS {cwire}
Cw_vb vb VSS {cwire}
Cw_tail tail VSS {cwire}
Cw_md md VSS {cwire}
Cw_y y VSS {cwire}
Cw_cs cs VSS {cwire}
Cw_t1 t1 VSS {cwire}
Cw_t2 t2 VSS {cwire}
Cw_t3 t3 VSS {cwire}
Cw_t4 t4 VSS {cwire}
Cw_t5 t5 VSS {cwire}
Cw_t6 t6 VSS {cwire}
Cw_t7 t7 VSS {cwire}
Cw_k1 k1 VSS {cwire}
Cw_k2 k2 VSS {cwire}
Cw_k3 k3 VSS {cwire}
Cw_k4 k4 VSS {cwire}
Cw_k5 k5 VSS {cwire}
Cw_k6 k6 VSS {cwire}
Cw_k7 k7 VSS {cwire}
Cw_x x VSS {cwire}
Cw_gn gn VSS {cwire}
Cw_gp gp VSS {cwire}
Cw_nsb1 nsb1 VSS {cwire}
Cw_nsb2 nsb2 VSS {cwire}
Cw_nsb3 nsb3 VSS {cwire}
Cw_nsb4 nsb4 VSS {cwire}
Cw_nsb5 nsb5 VSS {cwire}
Cw_nsb6 nsb6 VSS {cwire}
Cw_nsb7 nsb7 VSS {cwire}
Cw_bp bp VSS {cwire}
Cw_bn bn VSS {cwire}
Cw_vsw vsw VSS {cwire}
Cw_vsw_cp vsw_cp VSS {cwire}
Cw_vsw_fd vsw_fd VSS {cwire}
Cw_ka_cp ka_cp VSS {cwire}
Cw_ka_fd ka_fd VSS {cwire}
Cw_p1_1 p1_1 VSS {cwire}
Cw_p1_2 p1_2 VSS {cwire}
Cw_p1_3 p1_3 VSS {cwire}
Cw_p1_4 p1_4 VSS {cwire}
Cw_p1_5 p1_5 VSS {cwire}
Cw_p1_6 p1_6 VSS {cwire}
Cw_p1_7 p1_7 VSS {cwire}
Cw_p1_8 p1_8 VSS {cwire}
Cw_p1_9 p1_9 VSS {cwire}
Cw_p1_10 p1_10 VSS {cwire}
Cw_p1_11 p1_11 VSS {cwire}
Cw_p2_1 p2_1 VSS {cwire}
Cw_p2_2 p2_2 VSS {cwire}
Cw_p2_3 p2_3 VSS {cwire}
Cw_p2_4 p2_4 VSS {cwire}
Cw_p2_5 p2_5 VSS {cwire}
Cw_p2_6 p2_6 VSS {cwire}
Cw_p2_7 p2_7 VSS {cwire}
Cw_p2_8 p2_8 VSS {cwire}
Cw_p2_9 p2_9 VSS {cwire}
Cw_p2_10 p2_10 VSS {cwire}
Cw_p2_11 p2_11 VSS {cwire}
Cw_nn1 nn1 VSS {cwire}
Cw_nn2 nn2 VSS {cwire}
Cw_p3_1 p3_1 VSS {cwire}
Cw_p3_2 p3_2 VSS {cwire}
Cw_p3_3 p3_3 VSS {cwire}
Cw_p3_4 p3_4 VSS {cwire}
Cw_p3_5 p3_5 VSS {cwire}
Cw_p3_6 p3_6 VSS {cwire}
Cw_p3_7 p3_7 VSS {cwire}
Cw_p3_8 p3_8 VSS {cwire}
Cw_p3_9 p3_9 VSS {cwire}
Cw_p3_10 p3_10 VSS {cwire}
Cw_p3_11 p3_11 VSS {cwire}
Cw_cp1 cp1 VSS {cwire}
Cw_cp2 cp2 VSS {cwire}
Cw_cp3 cp3 VSS {cwire}
Cw_cp4 cp4 VSS {cwire}
Cw_cp5 cp5 VSS {cwire}
Cw_cp6 cp6 VSS {cwire}
Cw_cp7 cp7 VSS {cwire}
Cw_cp8 cp8 VSS {cwire}
Cw_cp9 cp9 VSS {cwire}
Cw_cp10 cp10 VSS {cwire}
Cw_cp11 cp11 VSS {cwire}
Cw_fd1 fd1 VSS {cwire}
Cw_fd2 fd2 VSS {cwire}
Cw_fd3 fd3 VSS {cwire}
Cw_fd4 fd4 VSS {cwire}
Cw_fd5 fd5 VSS {cwire}
Cw_fd6 fd6 VSS {cwire}
Cw_fd7 fd7 VSS {cwire}
Cw_fd8 fd8 VSS {cwire}
Cw_fd9 fd9 VSS {cwire}
Cw_fd10 fd10 VSS {cwire}
Cw_fd11 fd11 VSS {cwire}
Cw_la la VSS {cwire}
Cw_lb lb VSS {cwire}
Cw_st_1 st_1 VSS {cwire}
Cw_st_2 st_2 VSS {cwire}
Cw_st_3 st_3 VSS {cwire}
Cw_st_4 st_4 VSS {cwire}
Cw_st_5 st_5 VSS {cwire}
Cw_st_6 st_6 VSS {cwire}
Cw_st_7 st_7 VSS {cwire}
Cw_st_8 st_8 VSS {cwire}
Cw_st_9 st_9 VSS {cwire}
Cw_st_10 st_10 VSS {cwire}
Cw_st_11 st_11 VSS {cwire}
Cw_ul1 ul1 VSS {cwire}
Cw_ul2 ul2 VSS {cwire}
Cw_ul3 ul3 VSS {cwire}
Cw_ul4 ul4 VSS {cwire}
Cw_ul5 ul5 VSS {cwire}
Cw_ul6 ul6 VSS {cwire}
Cw_ul7 ul7 VSS {cwire}
Cw_ul8 ul8 VSS {cwire}
Cw_ul9 ul9 VSS {cwire}
Cw_ul10 ul10 VSS {cwire}
Cw_ul11 ul11 VSS {cwire}
.ends pll_bias
