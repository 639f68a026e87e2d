* pll_bias with its loads: both pumps on IB, the filter on VMID and the ring on VCTRL
* The including deck sets VDD, PDN, PRESET and holds or frees the filter nodes.
xbias VDD 0 PDN IB_CP IB_FD VMID pll_bias
xfilter 0 VCTRL VINT VMID PRESET pll_filter
Vib_cp IB_CP ib_cp_load 0
xqpdcp VDD 0 REF CKI CKQ PD_EN ib_cp_load T0 T1 T2 T3 T4 VCTRL pll_qpdcp
xfdcp VDD 0 REF CKI CKQ FD_EN IB_FD VINT SI SQ pll_fdcp
xring VDD 0 VCTRL RING_EN B0 B1 B2 B3 CKO pll_ring

* clocks and enables low, trim code 16, band 0
Vref REF 0 0
Vcki CKI 0 0
Vckq CKQ 0 0
Vpd_en PD_EN 0 0
Vfd_en FD_EN 0 0
Vring_en RING_EN 0 0
Vt0 T0 0 0
Vt1 T1 0 0
Vt2 T2 0 0
Vt3 T3 0 0
Vt4 T4 0 {vdd}
Vb0 B0 0 0
Vb1 B1 0 0
Vb2 B2 0 0
Vb3 B3 0 0

* loads of the sampler outputs and the ring output
Csi SI 0 1f
Csq SQ 0 1f
Ccko CKO 0 2f
Cw_ib_cp IB_CP 0 {cwire}
Cw_ib_cp_load ib_cp_load 0 {cwire}
Cw_ib_fd IB_FD 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_vctrl VCTRL 0 {cwire}
Cw_vint VINT 0 {cwire}
Cw_preset PRESET 0 {cwire}
Cw_pdn PDN 0 {cwire}
Cw_si SI 0 {cwire}
Cw_sq SQ 0 {cwire}
Cw_cko CKO 0 {cwire}
