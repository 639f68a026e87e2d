* pll_bias: weak-inversion beta multiplier, pump bias sinks and the VMID buffer
.subckt pll_bias VDD VSS PDN IB_CP IB_FD VMID

* beta multiplier core
Np1a ng pg p1 VDD pmos_lvt l=20n nfin=8 ; two in series: 10 uA at 0.32 V source-gate (pmos_lvt two-in-series table at tt), halves the DIBL error between branches
Np1b p1 pg VDD VDD pmos_lvt l=20n nfin=8 ; upper half
Np2a pg pg p2 VDD pmos_lvt l=20n nfin=8 ; matches Np1a
Np2b p2 pg VDD VDD pmos_lvt l=20n nfin=8 ; matches Np1b
Nn1 ng ng VSS VSS nmos_lvt l=20n nfin=24 ; 24 fins: 0.44 uA a fin, gm/ID 31.5 (weak inversion), from the nmos_lvt table at tt
Nn2 pg ng nr VSS nmos_lvt l=20n nf=8 nfin=24 ; K = 8 copies of Nn1
Rb nr VSS {6.7k*rfactor}

* copy into a stacked diode
Np3a nd pg p3 VDD pmos_lvt l=20n nfin=8 ; matches Np1a, 10 uA
Np3b p3 pg VDD VDD pmos_lvt l=20n nfin=8 ; matches Np1b
Nd1 nd nd nds VSS nmos_lvt l=20n nfin=4 ; two in series against DIBL, 10 uA in moderate inversion at nd 0.34 V, from the nmos_lvt two-in-series table at tt
Nd2 nds nd VSS VSS nmos_lvt l=20n nfin=4 ; lower half of the stack

* pump bias sinks
Ncp1 IB_CP nd ncp VSS nmos_lvt l=20n nfin=4 ; copy of the diode stack, 10 uA
Ncp2 ncp nd VSS VSS nmos_lvt l=20n nfin=4 ; lower half
Nfd1 IB_FD nd nfd VSS nmos_lvt l=20n nfin=4 ; copy of the diode stack, 10 uA
Nfd2 nfd nd VSS VSS nmos_lvt l=20n nfin=4 ; lower half

* start-up
Nsp1 sa PDN VDD VDD pmos_rvt l=20n nfin=1 ; cuts the sense path in power-down
Nsp2 sb nd sa VDD pmos_rvt l=20n nfin=1 ; weak pull-up, two in series to keep it under 1 uA once nd is up (0.9 uA in the pmos_rvt two-in-series table at tt)
Nsp3 st nd sb VDD pmos_rvt l=20n nfin=1 ; lower half
Nsn st nd VSS VSS nmos_slvt l=20n nfin=2 ; outpulls Nsp2 once nd passes 0.22 V, from the nmos_slvt and pmos_rvt two-in-series tables at tt
Nsoff st PDN VSS VSS nmos_lvt l=20n nfin=1 ; holds st low in power-down
Nsinj pg st ng VSS nmos_lvt l=20n nfin=2 ; pulls pg down and ng up while st is high

* power-down
Npi pdnb PDN VDD VDD pmos_lvt l=20n nfin=1 ; logic inverter, no load
Nni pdnb PDN VSS VSS nmos_lvt l=20n nfin=1 ; logic inverter, no load
Npd_ng ng PDN VSS VSS nmos_lvt l=20n nfin=1 ; discharges ng
Npd_pg pg pdnb VDD VDD pmos_lvt l=20n nfin=1 ; lifts pg
Npd_nd nd PDN VSS VSS nmos_lvt l=20n nfin=1 ; discharges nd

* VMID reference
Rt VDD vref {1meg*rfactor}
Rl vref vb {1meg*rfactor}
Nvb vb pdnb VSS VSS nmos_lvt l=20n nfin=1 ; 0.35 uA, its drop is under 1 mV

* VMID error amplifier
Nta tail nd ts VSS nmos_lvt l=20n nfin=1 ; quarter of the diode stack, 2.5 uA
Ntb ts nd VSS VSS nmos_lvt l=20n nfin=1 ; lower half
Nia oa vref tail VSS nmos_slvt l=20n nfin=2 ; slvt keeps the tail in saturation at VMID 0.33 V
Nib x VMID tail VSS nmos_slvt l=20n nfin=2 ; matches Nia
Nla oa oa VDD VDD pmos_lvt l=20n nfin=1 ; mirror load, 1.25 uA
Nlb x oa VDD VDD pmos_lvt l=20n nfin=1 ; mirror load, drives x up when VMID is low

* class-AB output
Nst gn pg VDD VDD pmos_lvt l=20n nfin=1 ; about 2.7 uA (pmos_lvt table at tt), single so that gn can reach within 0.1 V of VDD
Ndn gn gn x VSS nmos_slvt l=20n nfin=4 ; level shift up, weak inversion at 2.5 uA
Ndp gp gp x VDD pmos_slvt l=20n nfin=4 ; level shift down, weak inversion at 2.5 uA
Nsb1 gp nd nsb VSS nmos_lvt l=20n nfin=1 ; quarter of the diode stack, 2.5 uA
Nsb2 nsb nd VSS VSS nmos_lvt l=20n nfin=1 ; lower half
Non VDD gn VMID VSS nmos_slvt l=20n nfin=24 ; 6 x Ndn: 15 uA quiescent, 1.0 mA at full gate drive (nmos_slvt table at tt)
Nop VSS gp VMID VDD pmos_slvt l=20n nfin=24 ; 6 x Ndp

* slew boost
Nup_sense bp x VMID VSS nmos_slvt l=20n nfin=2 ; slvt: takes over from Non once x runs 0.1 V above VMID
Nup_load bp pg VDD VDD pmos_lvt l=20n nfin=1 ; about 2.7 uA (pmos_lvt table at tt), holds the boost off at rest
Nboost_up VMID bp VDD VDD pmos_lvt l=20n nf=4 nfin=16 ; 64 fins: about 1.2 mA at full drive, from the pmos_lvt table at ss
Ndn_sense bn x VMID VDD pmos_slvt l=20n nfin=2 ; slvt: takes over from Nop once x runs 0.1 V below VMID
Ndn_load bn nd VSS VSS nmos_lvt l=20n nfin=1 ; about 5.2 uA (nmos_lvt table at tt), holds the boost off at rest
Nboost_dn VMID bn VSS VSS nmos_lvt l=20n nf=4 nfin=16 ; 64 fins, as Nboost_up

* output off in power-down
* VMID is left floating here, so the preset switches see almost no drain-source voltage and the held filter voltage does not leak into a grounded VMID.
Npd_gn gn PDN VSS VSS nmos_lvt l=20n nfin=1 ; turns Non off in power-down
Npd_gp gp pdnb VDD VDD pmos_lvt l=20n nfin=1 ; turns Nop off in power-down
Npd_x x PDN VSS VSS nmos_lvt l=20n nfin=1 ; keeps both boost senses off
Npd_bp bp pdnb VDD VDD pmos_lvt l=20n nfin=1 ; turns Nboost_up off
Npd_bn bn PDN VSS VSS nmos_lvt l=20n nfin=1 ; turns Nboost_dn off

* wire loads
Cw_ng ng VSS {cwire}
Cw_pg pg VSS {cwire}
Cw_nr nr VSS {cwire}
Cw_p1 p1 VSS {cwire}
Cw_p2 p2 VSS {cwire}
Cw_p3 p3 VSS {cwire}
Cw_nd nd VSS {cwire}
Cw_nds nds VSS {cwire}
Cw_ncp ncp VSS {cwire}
Cw_nfd nfd VSS {cwire}
Cw_sa sa VSS {cwire}
Cw_sb sb VSS {cwire}
Cw_st st VSS {cwire}
Cw_pdnb pdnb VSS {cwire}
Cw_vref vref VSS {cwire}
Cw_vb vb VSS {cwire}
Cw_tail tail VSS {cwire}
Cw_ts ts VSS {cwire}
Cw_oa oa VSS {cwire}
Cw_x x VSS {cwire}
Cw_gn gn VSS {cwire}
Cw_gp gp VSS {cwire}
Cw_nsb nsb VSS {cwire}
Cw_bp bp VSS {cwire}
Cw_bn bn VSS {cwire}
.ends pll_bias
