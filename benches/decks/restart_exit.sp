* standby exit: ring, dividers, detector and pump from RING_EN and DIV_RSTN, VCTRL held
* The including bench fills in the band bits, the ratio, the reference period, the release, the detector
* enable, the stop time, the step and the output file.
Vdd VDD 0 {vdd}
Vpdn PDN 0 0

* The ring and the pump output get a source each at the same voltage, so the current of Vvctrl
* is the pump's alone and carries none of the ring's kickback through its foot gates.
Vring_ctrl RING_CTRL 0 {vdd/2}
Vvctrl VCTRL 0 {vdd/2}

* band, M and trim code 16
Vb0 B0 0 {@B0@*vdd}
Vb1 B1 0 {@B1@*vdd}
Vb2 B2 0 {@B2@*vdd}
Vb3 B3 0 {@B3@*vdd}
Vs0 S0 0 {@S0@*vdd}
Vs1 S1 0 {@S1@*vdd}
Vt0 T0 0 0
Vt1 T1 0 0
Vt2 T2 0 0
Vt3 T3 0 0
Vt4 T4 0 {vdd}

* REF rises first at @REF0@. RING_EN and DIV_RSTN rise together 30 ps after that edge, as
* flop outputs of the logic, and EN rises on the falling REF edge 1.5 cycles later.
Vref_source ref_source 0 PULSE(0 {vdd} @REF0@ 20p 20p {@TREF@/2-20p} @TREF@)
Rref_source ref_source REF 200
Vring_en_source ring_en_source 0 PWL(0 0 @RELEASE@ 0 {@RELEASE@+20p} {vdd})
Rring_en_source ring_en_source RING_EN 200
Vrstn_source rstn_source 0 PWL(0 0 @RELEASE@ 0 {@RELEASE@+20p} {vdd})
Rrstn_source rstn_source DIV_RSTN 200
Ven_source en_source 0 PWL(0 0 @EN@ 0 {@EN@+20p} {vdd})
Ren_source en_source EN 200

* bias, ring, output buffer, dividers, detector and pump
xbias VDD 0 PDN IB_CP IB_FD VMID pll_bias
xring VDD 0 RING_CTRL RING_EN B0 B1 B2 B3 CKO pll_ring
xobuf VDD 0 CKO CLKOUT pll_obuf
xdiv2 VDD 0 CKO DIV_RSTN CK2 pll_div2
xdivm VDD 0 CK2 DIV_RSTN S0 S1 CKM pll_divm
xdivq VDD 0 CKM DIV_RSTN CKI CKQ pll_divq
xqpdcp VDD 0 REF CKI CKQ EN IB_CP T0 T1 T2 T3 T4 VCTRL pll_qpdcp

* loads: the output pin, pll_fdcp's samplers and the logic on CK_i and CK_q, and a copy of the
* FD pump's bias diode on IB_FD
Cload CLKOUT 0 20f
Ccki CKI 0 6f
Cckq CKQ 0 4f
Nfd1 IB_FD IB_FD fd1 0 nmos_lvt l=20n nfin=8 ; as the bias diode of pll_fdcp, eight in series
Nfd2 fd1 IB_FD fd2 0 nmos_lvt l=20n nfin=8 ; as above
Nfd3 fd2 IB_FD fd3 0 nmos_lvt l=20n nfin=8 ; as above
Nfd4 fd3 IB_FD fd4 0 nmos_lvt l=20n nfin=8 ; as above
Nfd5 fd4 IB_FD fd5 0 nmos_lvt l=20n nfin=8 ; as above
Nfd6 fd5 IB_FD fd6 0 nmos_lvt l=20n nfin=8 ; as above
Nfd7 fd6 IB_FD fd7 0 nmos_lvt l=20n nfin=8 ; as above
Nfd8 fd7 IB_FD 0 0 nmos_lvt l=20n nfin=8 ; as above

* wire loads
Cw_fd1 fd1 0 {cwire}
Cw_fd2 fd2 0 {cwire}
Cw_fd3 fd3 0 {cwire}
Cw_fd4 fd4 0 {cwire}
Cw_fd5 fd5 0 {cwire}
Cw_fd6 fd6 0 {cwire}
Cw_fd7 fd7 0 {cwire}
Cw_ref REF 0 {cwire}
Cw_ring_en RING_EN 0 {cwire}
Cw_div_rstn DIV_RSTN 0 {cwire}
Cw_en EN 0 {cwire}
Cw_cko CKO 0 {cwire}
Cw_ck2 CK2 0 {cwire}
Cw_ckm CKM 0 {cwire}
Cw_cki CKI 0 {cwire}
Cw_ckq CKQ 0 {cwire}
Cw_clkout CLKOUT 0 {cwire}
Cw_ib_cp IB_CP 0 {cwire}
Cw_ib_fd IB_FD 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_vctrl VCTRL 0 {cwire}
Cw_ring_ctrl RING_CTRL 0 {cwire}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
* The operating point holds the ring clamped and the dividers in reset, the standby state. Every
* node gets 1 Tohm to ground, because at ss, 0 C, N = 16 neither gmin nor source stepping found it
* without, and source stepping alone ended on a wrong one. With the shunts, gmin stepping is skipped:
* it failed at ss, 0 C and took ten times the iterations elsewhere, and source stepping reached the
* same point within 0.2 mV at every corner and temperature. The step is that of the free-running run.
option noinit klu rshunt=1e12 gminsteps=0
tran 1p @TSTOP@ 0 @STEP@
wrdata @OUT@ v(ref) v(div_rstn) v(en) v(cko) v(cki) v(ckq) v(xqpdcp.up) v(xqpdcp.dn) i(vvctrl)
.endc
