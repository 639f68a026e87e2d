* free-running ring with its real load, for the impulse sensitivity runs
* The including script puts the header and the probe netlist ahead of this deck and fills in the
* band's levels, VCTRL, the kick sources, the step, the stop time and the vectors to write.
Vdd VDD 0 {vdd}
Vctrl VCTRL 0 @VCTRL@
Vb0 B0 0 @B0@
Vb1 B1 0 @B1@
Vb2 B2 0 @B2@
Vb3 B3 0 @B3@
Vring_en RING_EN 0 PWL(0 0 50p 0 70p {vdd})
Vrstn RSTN 0 PWL(0 0 100p 0 120p {vdd})

* ring with stage 1's nodes brought out, and its load
xring VDD 0 VCTRL RING_EN B0 B1 B2 B3 CKO n1 n3 sp sn1 foot1 pb c0 c1 c2 c3 pll_ring_probe
xdiv2 VDD 0 CKO RSTN CK2 pll_div2
xobuf VDD 0 CKO CLKOUT pll_obuf
Cdivm CK2 0 1.4f
Cload CLKOUT 0 20f
Cw_cko CKO 0 {cwire}
Cw_ck2 CK2 0 {cwire}
Cw_clkout CLKOUT 0 {cwire}
Cw_vctrl VCTRL 0 {cwire}
Cw_ring_en RING_EN 0 {cwire}
Cw_rstn RSTN 0 {cwire}

* kicks
@KICKS@

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran @STEP@ @TSTOP@ 0 @STEP@ uic
wrdata @WAVE@ @VECTORS@
.endc
