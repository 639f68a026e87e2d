* divider chain at M = 7 from an ideal 7 GHz clock, for the slopes of its first output edges after reset
* The including bench puts the header and netlist ahead of this deck and fills in the output file.
* CK_i first rises 27 clock cycles after the release at 0.5 ns, so the run goes on to 4.8 ns.
Vdd VDD 0 {vdd}
Vcko CKO 0 PULSE(0 {vdd} 0.2n 15p 15p {71.4p-15p} 142.857p)
Vrstn_source rstn_source 0 PWL(0 0 0.5n 0 0.52n {vdd})
Rrstn_source rstn_source RSTN 200
Vs0 S0 0 {vdd}
Vs1 S1 0 {vdd}

xdiv2 VDD 0 CKO RSTN CK2 pll_div2
xdivm VDD 0 CK2 RSTN S0 S1 CKM pll_divm
xdivq VDD 0 CKM RSTN CKI CKQ pll_divq
Ccki CKI 0 6f
Cckq CKQ 0 4f
Cw_ck2 CK2 0 {cwire}
Cw_ckm CKM 0 {cwire}
Cw_cki CKI 0 {cwire}
Cw_ckq CKQ 0 {cwire}
Cw_rstn RSTN 0 {cwire}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 4.8n 0 1p
wrdata @OUT@ v(cko) v(ck2) v(ckm) v(cki) v(ckq)
.endc
