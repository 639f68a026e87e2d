* pump, bias and filter noise into a held VCTRL, detector inputs at the levels of one instant
* The including bench puts the header and netlist ahead of this deck and fills in the input
* levels, the trim bits, the lock VCTRL, the nodesets and the output files.
Vdd VDD 0 {vdd}
Vpdn PDN 0 0
Vref REF 0 {@REF@*vdd}
Vcki CKI 0 {@CKI@*vdd}
Vckq CKQ 0 {@CKQ@*vdd}
Ven EN 0 {vdd}
Vt0 T0 0 {@T0@*vdd}
Vt1 T1 0 {@T1@*vdd}
Vt2 T2 0 {@T2@*vdd}
Vt3 T3 0 {@T3@*vdd}
Vt4 T4 0 {@T4@*vdd}
Vring_en RING_EN 0 0
Vb0 B0 0 0
Vb1 B1 0 0
Vb2 B2 0 0
Vb3 B3 0 0
Vfd_en FD_EN 0 0
Vpreset PRESET 0 0

* blocks as in the detector-and-pump bench
xbias VDD 0 PDN IB_CP IB_FD VMID pll_bias
xfilter 0 VCTRL VINT VMID PRESET pll_filter
xqpdcp VDD 0 REF CKI CKQ EN IB_CP T0 T1 T2 T3 T4 VCTRL pll_qpdcp
xfdcp VDD 0 REF CKI CKQ FD_EN IB_FD VINT SI SQ pll_fdcp
xring VDD 0 VCTRL RING_EN B0 B1 B2 B3 CKO pll_ring
Cw_ib_cp IB_CP 0 {cwire}
Cw_ib_fd IB_FD 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_vint VINT 0 {cwire}
Cw_si SI 0 {cwire}
Cw_sq SQ 0 {cwire}
Cw_cko CKO 0 {cwire}

* The ideal source takes every noise current into VCTRL, and the CCVS turns it into a
* voltage for the noise analysis (1 V a A).
Vvctrl VCTRL 0 DC @VCTRL@ AC 1
Hsense SENSE 0 Vvctrl 1
Rsense SENSE 0 1e12

@NODESET@
.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit rshunt=1e12
op
print v(xqpdcp.up) v(xqpdcp.dn)
noise v(SENSE) Vvctrl dec 10 1e4 1e9 1
setplot noise1
wrdata @OUT@ all
.endc
