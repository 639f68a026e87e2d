* divider chain at the top of band 15: pll_div2, pll_divm and pll_divq driven by the ring itself
* The including bench puts the header and netlist ahead of this deck and fills in the M select
* bits, VCTRL, the stop time, the step (a fiftieth of the ring period) and the output file.
Vdd VDD 0 {vdd}
Vctrl VCTRL 0 @VCTRL@
Vb0 B0 0 {vdd}
Vb1 B1 0 {vdd}
Vb2 B2 0 {vdd}
Vb3 B3 0 {vdd}
Vs0 S0 0 {@S0@*vdd}
Vs1 S1 0 {@S1@*vdd}
Vring_en RING_EN 0 PWL(0 0 50p 0 70p {vdd})
Vrstn_source rstn_source 0 PWL(0 0 0.5n 0 0.52n {vdd})
Rrstn_source rstn_source RSTN 200

* ring, output buffer and dividers, CK_i and CK_q loaded by both detectors and the logic
xring VDD 0 VCTRL RING_EN B0 B1 B2 B3 CKO pll_ring
xobuf VDD 0 CKO CLKOUT pll_obuf
xdiv2 VDD 0 CKO RSTN CK2 pll_div2
xdivm VDD 0 CK2 RSTN S0 S1 CKM pll_divm
xdivq VDD 0 CKM RSTN CKI CKQ pll_divq
Cload CLKOUT 0 20f
Ccki CKI 0 6f
Cckq CKQ 0 4f
Cw_cko CKO 0 {cwire}
Cw_ck2 CK2 0 {cwire}
Cw_ckm CKM 0 {cwire}
Cw_cki CKI 0 {cwire}
Cw_ckq CKQ 0 {cwire}
Cw_clkout CLKOUT 0 {cwire}
Cw_rstn RSTN 0 {cwire}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @TSTOP@ 0 @STEP@ uic
wrdata @OUT@ v(cko) v(ck2) v(ckm) v(cki) v(ckq)
.endc
