* reference spur: pll_qpdcp with pll_bias, pll_filter free, pll_fdcp disabled and pll_ring stopped
* The including bench puts the header and netlist ahead of this deck and fills in the PWL of REF,
* the trim code, the band, the lock VCTRL, the stop time and the output file.
Vdd VDD 0 {vdd}
Vpdn PDN 0 0

* clocks through a real source impedance, CK_q 1 ns after CK_i, REF at the lock offset
Vref_source ref_source 0 PWL(@REF@)
Rref_source ref_source REF 200
Vcki_source cki_source 0 PULSE(0 {vdd} 1.1n 20p 20p {2n-20p} 4n)
Rcki_source cki_source CKI 200
Vckq_source ckq_source 0 PULSE(0 {vdd} 2.1n 20p 20p {2n-20p} 4n)
Rckq_source ckq_source CKQ 200
Ven_source en_source 0 PWL(0 0 0.1n 0 0.12n {vdd})
Ren_source en_source EN 200

* trim code and band
Vt0 T0 0 {@T0@*vdd}
Vt1 T1 0 {@T1@*vdd}
Vt2 T2 0 {@T2@*vdd}
Vt3 T3 0 {@T3@*vdd}
Vt4 T4 0 {@T4@*vdd}
Vb0 B0 0 {@B0@*vdd}
Vb1 B1 0 {@B1@*vdd}
Vb2 B2 0 {@B2@*vdd}
Vb3 B3 0 {@B3@*vdd}
* The ring stays stopped as in the lock-point deck. Running at 28 periods a reference cycle it
* adds nothing at 250 MHz, its gates load VCTRL either way, and its edges would force picosecond
* steps (at a 5 ps limit they end in "timestep too small").
Vring_en RING_EN 0 0
Vfd_en FD_EN 0 0
Vpreset PRESET 0 0

* blocks as in pll_core, VCTRL free from its initial value
xbias VDD 0 PDN IB_CP IB_FD VMID pll_bias
xfilter 0 VCTRL VINT VMID PRESET pll_filter
xqpdcp VDD 0 REF CKI CKQ EN IB_CP T0 T1 T2 T3 T4 VCTRL pll_qpdcp
xfdcp VDD 0 REF CKI CKQ FD_EN IB_FD VINT SI SQ pll_fdcp
xring VDD 0 VCTRL RING_EN B0 B1 B2 B3 CKO pll_ring
.ic v(vctrl)=@VLOCK@ v(vint)=@VLOCK@
Cw_ref REF 0 {cwire}
Cw_cki CKI 0 {cwire}
Cw_ckq CKQ 0 {cwire}
Cw_en EN 0 {cwire}
Cw_ib_cp IB_CP 0 {cwire}
Cw_ib_fd IB_FD 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_vctrl VCTRL 0 {cwire}
Cw_vint VINT 0 {cwire}
Cw_si SI 0 {cwire}
Cw_sq SQ 0 {cwire}
Cw_cko CKO 0 {cwire}

* the shunt against the ring's singular rows and the step limit as in the lock-point deck
.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit rshunt=1e12
tran 1p @TSTOP@ 0 5p
wrdata @OUT@ v(vctrl) v(ref) v(cki) v(cko)
.endc
