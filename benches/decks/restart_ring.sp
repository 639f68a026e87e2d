* free-running ring for the standby exit: ring, output buffer and first divider as in the exit deck
* The including bench fills in the band bits, the stop time, the step and the output file.
Vdd VDD 0 {vdd}
Vring_ctrl RING_CTRL 0 {vdd/2}
Vb0 B0 0 {@B0@*vdd}
Vb1 B1 0 {@B1@*vdd}
Vb2 B2 0 {@B2@*vdd}
Vb3 B3 0 {@B3@*vdd}

* The ring starts from the clamped operating point, as in the exit deck, and the same step and
* shunts keep the two runs' numerical frequency error alike.
Vring_en_source ring_en_source 0 PWL(0 0 50p 0 70p {vdd})
Rring_en_source ring_en_source RING_EN 200
Vrstn_source rstn_source 0 PWL(0 0 50p 0 70p {vdd})
Rrstn_source rstn_source DIV_RSTN 200

* pll_divm is its clock input alone, as in the ring bench. With the whole chain behind it the ring
* ran within 2 ppm of the same frequency (tt, 105 C, band 12) and took about four times the CPU time.
xring VDD 0 RING_CTRL RING_EN B0 B1 B2 B3 CKO pll_ring
xobuf VDD 0 CKO CLKOUT pll_obuf
xdiv2 VDD 0 CKO DIV_RSTN CK2 pll_div2
Cload CLKOUT 0 20f
Cdivm CK2 0 1.4f

Cw_ring_en RING_EN 0 {cwire}
Cw_div_rstn DIV_RSTN 0 {cwire}
Cw_cko CKO 0 {cwire}
Cw_ck2 CK2 0 {cwire}
Cw_clkout CLKOUT 0 {cwire}
Cw_ring_ctrl RING_CTRL 0 {cwire}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit klu rshunt=1e12
tran 1p @TSTOP@ 0 @STEP@
wrdata @OUT@ v(cko)
rusage all
.endc
