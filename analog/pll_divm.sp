* pll_divm: static divide by M = 4 + 2*S1 + S0 with 50 % duty
.subckt pll_divm_dff VDD VSS D CK CKB RSTN Q QN M

* master, open while CK is low
Nm1n D CKB M VSS nmos_lvt l=20n nfin=1 ; 1 fin: M carries only wire and two gates, and 5 GHz input still divides at ss
Nm1p D CK M VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Nm1n
Nm2p mb M VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: 30.2 uA (pmos_lvt table at tt) for one TG and one gate
Nm2n mb M VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: 37.7 uA (nmos_lvt table at tt)
Nm3p mf mb VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Nm3n mf mb VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Nm4n mf CK M VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Nm4p mf CKB M VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum

* slave, open while CK is high
Ns1n mb CK QN VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nm1n
Ns1p mb CKB QN VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Nm1n
Ns2p Q QN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: 30.2 uA (pmos_lvt table at tt) for two TGs and two gates
Ns2n Q QN VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: 37.7 uA (nmos_lvt table at tt)
Ns3p sf Q VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Ns3r sf RSTN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: sets QN high in reset, static
Ns3n sf Q y VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Ns3s y RSTN VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: cuts the keeper pull-down in reset, static
Ns4n sf CKB QN VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Ns4p sf CK QN VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum

Cw_mb mb VSS {cwire}
Cw_mf mf VSS {cwire}
Cw_sf sf VSS {cwire}
Cw_y y VSS {cwire}
.ends pll_divm_dff

* the same flop, set while RST is high, for the first stage
.subckt pll_divm_dffs VDD VSS D CK CKB RST Q QN M

* master, open while CK is low
Nm1n D CKB M VSS nmos_lvt l=20n nfin=1 ; 1 fin: as in pll_divm_dff, so every stage has the same delay
Nm1p D CK M VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Nm1n
Nm2p mb M VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Nm1n
Nm2n mb M VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nm1n
Nm3p mf mb VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Nm3n mf mb VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Nm4n mf CK M VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Nm4p mf CKB M VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum

* slave, open while CK is high
Ns1n mb CK QN VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nm1n
Ns1p mb CKB QN VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Nm1n
Ns2p Q QN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Nm1n
Ns2n Q QN VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nm1n
Ns3r y RST VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: cuts the keeper pull-up in reset, static
Ns3p sf Q y VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Ns3n sf Q VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Ns3s sf RST VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: sets QN low in reset, static
Ns4n sf CKB QN VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum
Ns4p sf CK QN VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, minimum

Cw_mb mb VSS {cwire}
Cw_mf mf VSS {cwire}
Cw_sf sf VSS {cwire}
Cw_y y VSS {cwire}
.ends pll_divm_dffs

.subckt pll_divm VDD VSS CK RSTN S0 S1 Q

* clock
* CKB must trail CK by less than the clock-to-data delay of a latch (about 15 ps),
* or the next master catches the new data. The 3-fin inverter keeps the lag near 5 ps.
Nckp ckb CK VDD VDD pmos_lvt l=20n nfin=3 ; 3 fins: 16 TG gates (1.1 fF) at 5 ps lag, lvt inverter delay table at tt
Nckn ckb CK VSS VSS nmos_lvt l=20n nfin=3 ; 3 fins: as Nckp

* reset
* The counter restarts from 1000, one count past the all-zero state, so Q rises with RSTN and
* rises for the third time on the 2M-th input edge after the release. pll_divq waits for that
* edge, which with the ring's start and the chain's delay comes one reference period after the
* releasing REF edge at lock.
Nrsp rst RSTN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: static
Nrsn rst RSTN VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: static

* counter
Xa VDD VSS ain CK ckb rst a an am pll_divm_dffs
Xb VDD VSS a CK ckb RSTN b bn bm pll_divm_dff
Xc VDD VSS cin CK ckb RSTN c cn cm pll_divm_dff
Xd VDD VSS c CK ckb RSTN d dn dm pll_divm_dff

* length select, b is skipped when S1 is low
Nsp s1n S1 VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: static select
Nsn s1n S1 VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: static select
Nxan a s1n cin VSS nmos_lvt l=20n nfin=1 ; 1 fin: in series with the latch TG, 5 GHz input still divides at ss
Nxap a S1 cin VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Nxan
Nxbn b S1 cin VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nxan
Nxbp b s1n cin VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Nxan

* feedback, ain = not (c or S0.d or b.an)
* The b.an term takes the counter out of the 0101/1010 loop that a plain divide-by-6
* Johnson counter can fall into, so every M recovers from any state within a few cycles.
Nfc ain c VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: a whole input period to settle, 5 GHz input divides at ss
Nfs ain S0 y1 VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nfc
Nfd y1 d VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nfc
Nfb ain b y2 VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nfc
Nfa y2 an VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nfc
Ngc z1 c VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: three in series, 5 GHz input still divides at ss
Ngs z2 S0 z1 VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Ngc
Ngd z2 d z1 VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Ngc
Ngb ain b z2 VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Ngc
Nga ain an z2 VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Ngc

* output, Q = RSTN.(a or S0.bm)
* At odd M, bm (a delayed to the falling CK edge) stretches the high time by half an input cycle.
Nor nq RSTN y3 VSS nmos_lvt l=20n nfin=1 ; 1 fin: rising edge of Q, matched to the falling one within 2 ps at tt
Noa y3 a VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nor
Nos y3 S0 y4 VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nor
Nob y4 bm VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as Nor
Npr nq RSTN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: holds Q low in reset, static
Npa z3 a VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: falling edge of Q at odd M, duty 49.9 % at M = 7, tt
Nps nq S0 z3 VDD pmos_lvt l=20n nfin=2 ; 2 fins: falling edge of Q at even M, duty 50.0 % at M = 4, tt
Npb nq bm z3 VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Npa
Nqp Q nq VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: drives the clock input of pll_divq (0.6 fF) with 8 ps edges
Nqn Q nq VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as Nqp

Cw_ckb ckb VSS {cwire}
Cw_rst rst VSS {cwire}
Cw_ain ain VSS {cwire}
Cw_a a VSS {cwire}
Cw_an an VSS {cwire}
Cw_am am VSS {cwire}
Cw_b b VSS {cwire}
Cw_bn bn VSS {cwire}
Cw_bm bm VSS {cwire}
Cw_cin cin VSS {cwire}
Cw_c c VSS {cwire}
Cw_cn cn VSS {cwire}
Cw_cm cm VSS {cwire}
Cw_d d VSS {cwire}
Cw_dn dn VSS {cwire}
Cw_dm dm VSS {cwire}
Cw_s1n s1n VSS {cwire}
Cw_y1 y1 VSS {cwire}
Cw_y2 y2 VSS {cwire}
Cw_z1 z1 VSS {cwire}
Cw_z2 z2 VSS {cwire}
Cw_y3 y3 VSS {cwire}
Cw_y4 y4 VSS {cwire}
Cw_z3 z3 VSS {cwire}
Cw_nq nq VSS {cwire}
.ends pll_divm
