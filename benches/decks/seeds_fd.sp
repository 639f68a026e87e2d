* FD pump for the mismatch seeds: one fast slip and a DN pulse of 1 ns into VINT
* The including script puts the header and a seed's netlist ahead of this deck and fills in the
* output file. The samplers only see levels at the REF edges, so CK_i and CK_q are held: both
* high at the edges at 0.1 and 0.7 ns, then CK_i low at the edge at 1.5 ns, which the comparator
* takes as a fast clock. The first edge clears the history that the operating point leaves. The
* pulse ends at the next REF edge, 1 ns later instead of a reference period, since only its ratio
* to the same deck without mismatch is used. VINT is held at VDD/2 as in the fd beat deck.
* Seed 0 saves its operating point, and every later seed starts from it as nodesets.
@NODESET@
Vdd VDD 0 {vdd}
Vpdn PDN 0 0

Vref REF 0 PWL(0 0 0.1n 0 0.12n {vdd} 0.4n {vdd} 0.42n 0 0.7n 0 0.72n {vdd} 1.0n {vdd} 1.02n 0
+ 1.5n 0 1.52n {vdd} 2.0n {vdd} 2.02n 0 2.5n 0 2.52n {vdd})
Vcki CKI 0 PWL(0 {vdd} 1.1n {vdd} 1.12n 0)
Vckq CKQ 0 {vdd}
Ven EN 0 PWL(0 0 0.8n 0 0.82n {vdd})

* bias, comparator and filter, VINT held by the measuring source
xbias VDD 0 PDN IB_CP IB_FD VMID pll_bias
xfilter 0 VCTRL VINT VMID 0 pll_filter
xfdcp VDD 0 REF CKI CKQ EN IB_FD VINT SI SQ pll_fdcp
Vvint VINT 0 {vdd/2}

* loads: a copy of the main pump's bias diode, the logic's sampler inputs
Ncp1 IB_CP IB_CP cp1 0 nmos_lvt l=20n nfin=15 ; as the bias diode of pll_qpdcp, sixteen in series
Ncp2 cp1 IB_CP cp2 0 nmos_lvt l=20n nfin=15 ; as above
Ncp3 cp2 IB_CP cp3 0 nmos_lvt l=20n nfin=15 ; as above
Ncp4 cp3 IB_CP cp4 0 nmos_lvt l=20n nfin=15 ; as above
Ncp5 cp4 IB_CP cp5 0 nmos_lvt l=20n nfin=15 ; as above
Ncp6 cp5 IB_CP cp6 0 nmos_lvt l=20n nfin=15 ; as above
Ncp7 cp6 IB_CP cp7 0 nmos_lvt l=20n nfin=15 ; as above
Ncp8 cp7 IB_CP cp8 0 nmos_lvt l=20n nfin=15 ; as above
Ncp9 cp8 IB_CP cp9 0 nmos_lvt l=20n nfin=15 ; as above
Ncp10 cp9 IB_CP cp10 0 nmos_lvt l=20n nfin=15 ; as above
Ncp11 cp10 IB_CP cp11 0 nmos_lvt l=20n nfin=15 ; as above
Ncp12 cp11 IB_CP cp12 0 nmos_lvt l=20n nfin=15 ; as above
Ncp13 cp12 IB_CP cp13 0 nmos_lvt l=20n nfin=15 ; as above
Ncp14 cp13 IB_CP cp14 0 nmos_lvt l=20n nfin=15 ; as above
Ncp15 cp14 IB_CP cp15 0 nmos_lvt l=20n nfin=15 ; as above
Ncp16 cp15 IB_CP 0 0 nmos_lvt l=20n nfin=15 ; as above
Csi SI 0 1f
Csq SQ 0 1f
Cw_ib_cp IB_CP 0 {cwire}
Cw_ib_fd IB_FD 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_vctrl VCTRL 0 {cwire}
Cw_si SI 0 {cwire}
Cw_sq SQ 0 {cwire}
Cw_cp1 cp1 0 {cwire}
Cw_cp2 cp2 0 {cwire}
Cw_cp3 cp3 0 {cwire}
Cw_cp4 cp4 0 {cwire}
Cw_cp5 cp5 0 {cwire}
Cw_cp6 cp6 0 {cwire}
Cw_cp7 cp7 0 {cwire}
Cw_cp8 cp8 0 {cwire}
Cw_cp9 cp9 0 {cwire}
Cw_cp10 cp10 0 {cwire}
Cw_cp11 cp11 0 {cwire}
Cw_cp12 cp12 0 {cwire}
Cw_cp13 cp13 0 {cwire}
Cw_cp14 cp14 0 {cwire}
Cw_cp15 cp15 0 {cwire}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
@OPTION@
* At 10 ps the step was too coarse for the REF edges at ff and 0 C (timestep too small)
tran 1p 2.9n 0 5p
wrdata @OUT@.txt v(ref) i(vvint) v(vmid)
@SAVE@
.endc
