* pll_core: the PLL's analog hierarchy (leaf cells are in their own files)
.subckt pll_core VDD VSS REF PDN RING_EN DIV_RSTN PD_EN FD_EN PRESET B0 B1 B2 B3 T0 T1 T2 T3 T4 S0 S1
+ CKI CKQ SI SQ CLKOUT

* bias and filter
xbias VDD VSS PDN IB_CP IB_FD VMID pll_bias
xfilter VSS VCTRL VINT VMID PRESET pll_filter

* detector, pumps
xqpdcp VDD VSS REF CKI CKQ PD_EN IB_CP T0 T1 T2 T3 T4 VCTRL pll_qpdcp
xfdcp VDD VSS REF CKI CKQ FD_EN IB_FD VINT SI SQ pll_fdcp

* oscillator and output
xring VDD VSS VCTRL RING_EN B0 B1 B2 B3 CKO pll_ring
xobuf VDD VSS CKO CLKOUT pll_obuf

* dividers
xdiv2 VDD VSS CKO DIV_RSTN CK2 pll_div2
xdivm VDD VSS CK2 DIV_RSTN S0 S1 CKM pll_divm
xdivq VDD VSS CKM DIV_RSTN CKI CKQ pll_divq

* wire loads
Cw_ib_cp IB_CP VSS {cwire}
Cw_ib_fd IB_FD VSS {cwire}
Cw_vmid VMID VSS {cwire}
Cw_vctrl VCTRL VSS {cwire}
Cw_vint VINT VSS {cwire}
Cw_cko CKO VSS {cwire}
Cw_ck2 CK2 VSS {cwire}
Cw_ckm CKM VSS {cwire}
Cw_cki CKI VSS {cwire}
Cw_ckq CKQ VSS {cwire}
Cw_ref REF VSS {cwire}
Cw_si SI VSS {cwire}
Cw_sq SQ VSS {cwire}
Cw_clkout CLKOUT VSS {cwire}
.ends pll_core
