* pll_fdcp: quadrant frequency comparator with a fixed-charge pump into VINT

* static master-slave flop, Q = D after the rising CK edge
.subckt pll_fdcp_dff VDD VSS D CK CKB Q QB
* master, open while CK is low
Nmtn D CKB m VSS nmos_lvt l=20n nfin=1 ; 1 fin: 38 uA on, from the nmos_lvt table at tt, ample for a 4 ns period
Nmtp D CK m VDD pmos_lvt l=20n nfin=1 ; 1 fin: pairs with the nMOS half
Nmip mb m VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: minimum
Nmin mb m VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: minimum
Nmfp1 mp1 mb VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper, clocked so it never fights the input
Nmfp2 m CKB mp1 VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper clock
Nmfn2 m CK mn1 VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper clock
Nmfn1 mn1 mb VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper

* slave, open while CK is high
Nstn mb CK QB VSS nmos_lvt l=20n nfin=1 ; 1 fin: as the master gate
Nstp mb CKB QB VDD pmos_lvt l=20n nfin=1 ; 1 fin: as the master gate
Nsip Q QB VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: SI settles 38 ps after REF at tt into 1 fF, clock buffer included
Nsin Q QB VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as the pMOS
Nsfp1 sp1 Q VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper
Nsfp2 QB CK sp1 VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeper clock
Nsfn2 QB CKB sn1 VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper clock
Nsfn1 sn1 Q VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: keeper

Cw_m m VSS {cwire}
Cw_mb mb VSS {cwire}
Cw_mp1 mp1 VSS {cwire}
Cw_mn1 mn1 VSS {cwire}
Cw_sp1 sp1 VSS {cwire}
Cw_sn1 sn1 VSS {cwire}
.ends pll_fdcp_dff

.subckt pll_fdcp VDD VSS REF CKI CKQ EN IB VINT SI SQ

* clock buffer
Nckbp ckb REF VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: REF sees one gate pair, this stage and the next drive all five flops
Nckbn ckb REF VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the pMOS
Nckp ck ckb VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: as the first stage
Nckn ck ckb VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the first stage

* samplers and the previous samples
Xsi VDD VSS CKI ck ckb SI sib pll_fdcp_dff
Xsq VDD VSS CKQ ck ckb SQ sqb pll_fdcp_dff
Xsip VDD VSS SI ck ckb sip sipb pll_fdcp_dff

* slip decision
Nsl1p slowb SI VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: only one input falls at a time
Nsl2p slowb sipb VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as above
Nsl3p slowb SQ VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as above
Nsl4p slowb sqp VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as above
Nsl1n slowb SI sl1 VSS nmos_lvt l=20n nfin=2 ; 2 fins: four in series, the UP switch gate falls 18 ps after SI at tt
Nsl2n sl1 sipb sl2 VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Nsl3n sl2 SQ sl3 VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Nsl4n sl3 sqp VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Nfa1p fastb sib VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as the UP gate
Nfa2p fastb sip VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as the UP gate
Nfa3p fastb SQ VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as the UP gate
Nfa4p fastb sqp VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as the UP gate
Nfa1n fastb sib fa1 VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the UP gate
Nfa2n fa1 sip fa2 VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the UP gate
Nfa3n fa2 SQ fa3 VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the UP gate
Nfa4n fa3 sqp VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the UP gate
Ndnp dn fastb VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: the DN switch gate rises 36 ps after REF at tt
Ndnn dn fastb VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: minimum

* blanking and enable
* A pulse clears the SQ history for the next sample and, through the busy flop,
* for the one after it, so two decisions are skipped after every pulse. EN acts
* through the same history. EN low also parks the pump at once and would cut a pulse
* short. FD_EN falls at LOCKED, after 64 cycles with SQ low and no pulse, at a standby
* request, where the ring stops a cycle later and the filter then holds, and when the
* sequencer starts again from the VMID wait, which presets the filter.
Ndc1p dec slowb VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: minimum
Ndc2p dec fastb VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: minimum
Ndc1n dec slowb dc1 VSS nmos_lvt l=20n nfin=1 ; 1 fin: minimum
Ndc2n dc1 fastb VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: minimum
Xbusy VDD VSS dec ck ckb busy busyb pll_fdcp_dff
Nenp enb EN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: EN is static, so 50 ps into the UP enable device's 5.5 fF is ample (lvt inverter table at tt)
Nenn enb EN VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as the pMOS
Nenap ena enb VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as Nenp, into the DN enable device
Nenan ena enb VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as the pMOS
Nhs1p hs1 sqb VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: four in series, settles well inside the 4 ns period
Nhs2p hs2 enb hs1 VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Nhs3p hs3 dec hs2 VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Nhs4p hnext busy hs3 VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Nhs1n hnext sqb VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: minimum
Nhs2n hnext enb VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: minimum
Nhs3n hnext dec VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: minimum
Nhs4n hnext busy VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: minimum
Xsqp VDD VSS hnext ck ckb sqp sqpb pll_fdcp_dff

* pump bias
* IB arrives as a current from the bias into an nMOS diode, which the DN source copies
* directly and the UP source through one pMOS diode.
Nbias1 IB IB bi1 VSS nmos_lvt l=20n nfin=8 ; 8 fins, eight in series: 10 uA, 5 uA a fin in the two-in-series nmos_lvt row (gm/ID 9.7 at tt)
Nbias2 bi1 IB bi2 VSS nmos_lvt l=20n nfin=8 ; as above
Nbias3 bi2 IB bi3 VSS nmos_lvt l=20n nfin=8 ; as above
Nbias4 bi3 IB bi4 VSS nmos_lvt l=20n nfin=8 ; as above
Nbias5 bi4 IB bi5 VSS nmos_lvt l=20n nfin=8 ; as above
Nbias6 bi5 IB bi6 VSS nmos_lvt l=20n nfin=8 ; as above
Nbias7 bi6 IB bi7 VSS nmos_lvt l=20n nfin=8 ; as above
Nbias8 bi7 IB VSS VSS nmos_lvt l=20n nfin=8 ; as above
Nbcopy1 bp IB bc1 VSS nmos_lvt l=20n nfin=8 ; matches Nbias, 10 uA into the pMOS diode
Nbcopy2 bc1 IB bc2 VSS nmos_lvt l=20n nfin=8 ; as above
Nbcopy3 bc2 IB bc3 VSS nmos_lvt l=20n nfin=8 ; as above
Nbcopy4 bc3 IB bc4 VSS nmos_lvt l=20n nfin=8 ; as above
Nbcopy5 bc4 IB bc5 VSS nmos_lvt l=20n nfin=8 ; as above
Nbcopy6 bc5 IB bc6 VSS nmos_lvt l=20n nfin=8 ; as above
Nbcopy7 bc6 IB bc7 VSS nmos_lvt l=20n nfin=8 ; as above
Nbcopy8 bc7 IB VSS VSS nmos_lvt l=20n nfin=8 ; as above
Nbdiode1 bp bp bd1 VDD pmos_lvt l=20n nfin=8 ; 8 fins, eight in series: 10 uA, 5 uA a fin in the two-in-series pmos_lvt row (gm/ID 7.8 at tt)
Nbdiode2 bd1 bp bd2 VDD pmos_lvt l=20n nfin=8 ; as above
Nbdiode3 bd2 bp bd3 VDD pmos_lvt l=20n nfin=8 ; as above
Nbdiode4 bd3 bp bd4 VDD pmos_lvt l=20n nfin=8 ; as above
Nbdiode5 bd4 bp bd5 VDD pmos_lvt l=20n nfin=8 ; as above
Nbdiode6 bd5 bp bd6 VDD pmos_lvt l=20n nfin=8 ; as above
Nbdiode7 bd6 bp bd7 VDD pmos_lvt l=20n nfin=8 ; as above
Nbdiode8 bd7 bp VDD VDD pmos_lvt l=20n nfin=8 ; as above

* pump
* While EN is low the enable devices cut both sources off their switches and the clamps take the
* switch ends to the far rail. VINT is then the source terminal of each off switch, which sees a
* reverse gate drive of 0.2 V or more. With their sources' nodes at the rails the switches sat at
* zero gate drive and leaked 3 to 19 nA each at 105 C.
Nupsrc1 upd bp us1 VDD pmos_lvt l=20n nf=12 nfin=8 ; 96 fins, eight in series: 12 x the diode, about 114 uA at VINT = 0.35 V tt (one finger more than DN for its lower VSD)
Nupsrc2 us1 bp us2 VDD pmos_lvt l=20n nf=12 nfin=8 ; as above
Nupsrc3 us2 bp us3 VDD pmos_lvt l=20n nf=12 nfin=8 ; as above
Nupsrc4 us3 bp us4 VDD pmos_lvt l=20n nf=12 nfin=8 ; as above
Nupsrc5 us4 bp us5 VDD pmos_lvt l=20n nf=12 nfin=8 ; as above
Nupsrc6 us5 bp us6 VDD pmos_lvt l=20n nf=12 nfin=8 ; as above
Nupsrc7 us6 bp us7 VDD pmos_lvt l=20n nf=12 nfin=8 ; as above
Nupsrc8 us7 bp VDD VDD pmos_lvt l=20n nf=12 nfin=8 ; as above
Nupen upd enb upe VDD pmos_lvt l=20n nf=12 nfin=8 ; 96 fins lvt, as the source: 1.2 uA a fin against 18.6 uA at full gate drive (pmos_lvt table at ss), and with the 28-fin switch the UP current stays within 1.3 % of the 24-fin switch alone over the window
Nupclamp upe enb VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: holds upe within 3 mV of VSS against the enable device's leakage at 105 C
Nupsw VINT slowb upe VDD pmos_rvt l=20n nfin=4 nf=7 ; 28 fins rvt: a sixth of the lvt leakage while EN is high (pmos tables at ss), one finger more than alone for the enable device's drop
Ndnsw VINT dn dne VSS nmos_rvt l=20n nfin=4 nf=7 ; 28 fins rvt: as the UP switch
Ndnclamp dne ena VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as the UP clamp
Ndnen dne ena dnd VSS nmos_lvt l=20n nf=12 nfin=8 ; 96 fins lvt: as the UP enable device
Ndnsrc1 dnd IB ds1 VSS nmos_lvt l=20n nf=11 nfin=8 ; 88 fins, eight in series: 11 x the diode, about 114 uA at VINT = 0.35 V tt
Ndnsrc2 ds1 IB ds2 VSS nmos_lvt l=20n nf=11 nfin=8 ; as above
Ndnsrc3 ds2 IB ds3 VSS nmos_lvt l=20n nf=11 nfin=8 ; as above
Ndnsrc4 ds3 IB ds4 VSS nmos_lvt l=20n nf=11 nfin=8 ; as above
Ndnsrc5 ds4 IB ds5 VSS nmos_lvt l=20n nf=11 nfin=8 ; as above
Ndnsrc6 ds5 IB ds6 VSS nmos_lvt l=20n nf=11 nfin=8 ; as above
Ndnsrc7 ds6 IB ds7 VSS nmos_lvt l=20n nf=11 nfin=8 ; as above
Ndnsrc8 ds7 IB VSS VSS nmos_lvt l=20n nf=11 nfin=8 ; as above

Cw_ckb ckb VSS {cwire}
Cw_ck ck VSS {cwire}
Cw_sib sib VSS {cwire}
Cw_sqb sqb VSS {cwire}
Cw_sip sip VSS {cwire}
Cw_sipb sipb VSS {cwire}
Cw_slowb slowb VSS {cwire}
Cw_sl1 sl1 VSS {cwire}
Cw_sl2 sl2 VSS {cwire}
Cw_sl3 sl3 VSS {cwire}
Cw_fastb fastb VSS {cwire}
Cw_fa1 fa1 VSS {cwire}
Cw_fa2 fa2 VSS {cwire}
Cw_fa3 fa3 VSS {cwire}
Cw_dn dn VSS {cwire}
Cw_dec dec VSS {cwire}
Cw_dc1 dc1 VSS {cwire}
Cw_busy busy VSS {cwire}
Cw_busyb busyb VSS {cwire}
Cw_enb enb VSS {cwire}
Cw_hs1 hs1 VSS {cwire}
Cw_hs2 hs2 VSS {cwire}
Cw_hs3 hs3 VSS {cwire}
Cw_hnext hnext VSS {cwire}
Cw_sqp sqp VSS {cwire}
Cw_sqpb sqpb VSS {cwire}
Cw_bp bp VSS {cwire}
Cw_bi1 bi1 VSS {cwire}
Cw_bi2 bi2 VSS {cwire}
Cw_bi3 bi3 VSS {cwire}
Cw_bi4 bi4 VSS {cwire}
Cw_bi5 bi5 VSS {cwire}
Cw_bi6 bi6 VSS {cwire}
Cw_bi7 bi7 VSS {cwire}
Cw_bc1 bc1 VSS {cwire}
Cw_bc2 bc2 VSS {cwire}
Cw_bc3 bc3 VSS {cwire}
Cw_bc4 bc4 VSS {cwire}
Cw_bc5 bc5 VSS {cwire}
Cw_bc6 bc6 VSS {cwire}
Cw_bc7 bc7 VSS {cwire}
Cw_bd1 bd1 VSS {cwire}
Cw_bd2 bd2 VSS {cwire}
Cw_bd3 bd3 VSS {cwire}
Cw_bd4 bd4 VSS {cwire}
Cw_bd5 bd5 VSS {cwire}
Cw_bd6 bd6 VSS {cwire}
Cw_bd7 bd7 VSS {cwire}
Cw_us1 us1 VSS {cwire}
Cw_us2 us2 VSS {cwire}
Cw_us3 us3 VSS {cwire}
Cw_us4 us4 VSS {cwire}
Cw_us5 us5 VSS {cwire}
Cw_us6 us6 VSS {cwire}
Cw_us7 us7 VSS {cwire}
Cw_ds1 ds1 VSS {cwire}
Cw_ds2 ds2 VSS {cwire}
Cw_ds3 ds3 VSS {cwire}
Cw_ds4 ds4 VSS {cwire}
Cw_ds5 ds5 VSS {cwire}
Cw_ds6 ds6 VSS {cwire}
Cw_ds7 ds7 VSS {cwire}
Cw_upd upd VSS {cwire}
Cw_dnd dnd VSS {cwire}
Cw_upe upe VSS {cwire}
Cw_dne dne VSS {cwire}
Cw_ena ena VSS {cwire}
.ends pll_fdcp
