* FD pump for the mismatch seeds: one fast slip and a DN pulse of 1 ns into VINT
* The including script puts the header and a seed's netlist ahead of this deck and fills in the
* output file. The samplers only see levels at the REF edges, so CK_i and CK_q are held: both
* high at the edges at 0.1 and 0.7 ns, then CK_i low at the edge at 1.5 ns, which the comparator
* takes as a fast clock. The first edge clears the history that the operating point leaves. The
* pulse ends at the next REF edge, 1 ns later instead of a reference period, since only its ratio
* to the same deck without mismatch is used. VINT is held at VDD/2 as in the fd beat deck.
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

* loads: the main pump's bias diode, the logic's sampler inputs
Nib_cp IB_CP IB_CP VDD VDD pmos_lvt l=20n nf=8 nfin=8 ; as the bias input of pll_qpdcp
Csi SI 0 1f
Csq SQ 0 1f
Cw_ib_cp IB_CP 0 {cwire}
Cw_ib_fd IB_FD 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_vctrl VCTRL 0 {cwire}
Cw_si SI 0 {cwire}
Cw_sq SQ 0 {cwire}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit noopiter
* At 10 ps the step was too coarse for the REF edges at ff and 0 C (timestep too small)
tran 1p 2.9n 0 5p
wrdata @OUT@.txt v(ref) i(vvint) v(vmid)
.endc
