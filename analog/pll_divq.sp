* pll_divq: master-slave divide by two with CKI and CKQ

* release flop, cleared while RSTN is low in either clock phase
.subckt pll_divq_dff VDD VSS D CK CKB RSTN Q

* master, open while CK is low
Nm1n D CKB m VSS nmos_lvt l=20n nfin=1 ; 1 fin: the flop runs at the pll_divm rate
Nm1p D CK m VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Nm1n
Nm2p mb m VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Nm1n
Nm2r mb RSTN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: clears QN through the open slave, static
Nm2n mb m y1 VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nm1n
Nm2s y1 RSTN VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nm2r
Nm3p mf mb VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Nm3n mf mb VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Nm4n mf CK m VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Nm4p mf CKB m VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum

* slave, open while CK is high
Ns1n mb CK qn VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nm1n
Ns1p mb CKB qn VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Nm1n
Ns2p Q qn VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: four static gates
Ns2n Q qn VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Ns2p
Ns3p sf Q VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Ns3r sf RSTN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: clears QN through the keeper, static
Ns3n sf Q y2 VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Ns3s y2 RSTN VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Ns3r
Ns4n sf CKB qn VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Ns4p sf CK qn VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum

Cw_m m VSS {cwire}
Cw_mb mb VSS {cwire}
Cw_mf mf VSS {cwire}
Cw_qn qn VSS {cwire}
Cw_sf sf VSS {cwire}
Cw_y1 y1 VSS {cwire}
Cw_y2 y2 VSS {cwire}
.ends pll_divq_dff

.subckt pll_divq VDD VSS CK RSTN CKI CKQ

* clock
Nckp ckb CK VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: 4 TG gates, ckb trails CK by 4 ps (lvt inverter delay table at tt)
Nckn ckb CK VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as Nckp

* release
* The divider stays in reset for two falling CK edges after RSTN rises. pll_divm raises CK with
* RSTN, so CKI first rises on the third rising CK edge. The flops take their own clock
* inverters to keep their load off ckb.
Nrcp ckr CK VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: the only load that the release adds to CK
Nrcn ckr CK VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nrcp
Nrbp ckrb ckr VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: eight TG gates, well inside the half period
Nrbn ckrb ckr VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nrbp
Xr1 VDD VSS VDD ckr ckrb RSTN r1 pll_divq_dff
* two inverters between the flops, so the second never takes the first's new value on the same edge
Nd1p r1b r1 VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: about 10 ps of hold margin at tt
Nd1n r1b r1 VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nd1p
Nd2p r1d r1b VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Nd1p
Nd2n r1d r1b VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nd1p
Xr2 VDD VSS r1d ckr ckrb RSTN run pll_divq_dff

* master, open while CK is low
* Nm1p gets 3 fins because m falls when CKQ rises, and at that moment only the pMOS is
* on (ckb still low). The wider pMOS passes that edge as fast as Ns1n passes the CKI edge.
Nm1n f ckb m VSS nmos_lvt l=20n nfin=1 ; 1 fin: m carries only wire and two gates
Nm1p f CK m VDD pmos_lvt l=20n nfin=3 ; 3 fins: CKI to CKQ within 2 ps of the CK high time at tt
Nm2p mb m VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: 30.2 uA (pmos_lvt table at tt) for one TG and two gates
Nm2n mb m VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: 37.7 uA (nmos_lvt table at tt), same load as the slave inverter
Nm3p mf mb VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Nm3n mf mb VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Nm4n mf CK m VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Nm4p mf ckb m VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum

* slave, open while CK is high
Ns1n mb CK s VSS nmos_lvt l=20n nfin=1 ; 1 fin: s carries only wire and two gates
Ns1p mb ckb s VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Ns1n
Ns2p sb s VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: matches Nm2p
Ns2n sb s VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: matches Nm2n
Ns3p f sb VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: same size as the CKQ gate, keeps the two paths equal
Ns3r f run VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: holds CKI low and s high in reset, static
Ns3n f sb y1 VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Ns3p
Ns3s y1 run VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Ns3p
Ns4n f ckb s VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Ns4p f CK s VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum

* outputs, CKI = run.sb and CKQ = run.mb
Ng1 g mb VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: copy of the f gate
Ng2 g run VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: holds CKQ low in reset, static
Ng3 g mb y2 VSS nmos_lvt l=20n nfin=1 ; 1 fin: copy of the f gate
Ng4 y2 run VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: copy of the f gate
Nip CKI f VDD VDD pmos_lvt l=20n nfin=6 ; 6 fins: 6 fF of flop clocks and logic, about 20 ps edges, with Nin gives 50.0 % duty at tt
Nin CKI f VSS VSS nmos_lvt l=20n nfin=4 ; 4 fins: as Nip
Nqp CKQ g VDD VDD pmos_lvt l=20n nfin=6 ; 6 fins: as Nip
Nqn CKQ g VSS VSS nmos_lvt l=20n nfin=4 ; 4 fins: as Nip

Cw_ckb ckb VSS {cwire}
Cw_m m VSS {cwire}
Cw_mb mb VSS {cwire}
Cw_mf mf VSS {cwire}
Cw_s s VSS {cwire}
Cw_sb sb VSS {cwire}
Cw_f f VSS {cwire}
Cw_g g VSS {cwire}
Cw_y1 y1 VSS {cwire}
Cw_y2 y2 VSS {cwire}
Cw_ckr ckr VSS {cwire}
Cw_ckrb ckrb VSS {cwire}
Cw_r1 r1 VSS {cwire}
Cw_r1b r1b VSS {cwire}
Cw_r1d r1d VSS {cwire}
Cw_run run VSS {cwire}
.ends pll_divq
