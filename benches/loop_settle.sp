* supply and reference, whose edges the bench fills in
Vdd VDD 0 {vdd}
Vref_source ref_source 0 PWL(0 0
@REF_EDGES@
+ )
Rref_source ref_source REF 200

* bias, filter, detector and pumps as in pll_core
xbias VDD 0 PDN IB_CP IB_FD VMID pll_bias
xfilter 0 VCTRL VINT VMID PRESET pll_filter
xqpdcp VDD 0 REF CKI CKQ PD_EN IB_CP T0 T1 T2 T3 T4 VCTRL pll_qpdcp
xfdcp VDD 0 REF CKI CKQ FD_EN IB_FD VINT SI SQ pll_fdcp

* behavioural ring, div2 and divm: CKM at the ring's frequency over 2M
* The ring's gates load VCTRL with 5.8 fF (AC of the stopped ring at the preset, tt), under 0.2 % of C1.
Cring_gates VCTRL 0 6f
* The phase starts so that CKM rises on the even nanoseconds, and the release is passed on over
* two falling edges, so the first CK_i edge comes on the CKM edge at 14 ns, one period after the
* logic's release on REF edge 2, as the transistor dividers put it.
.model loop_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model loop_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)
.model loop_osc d_osc(cntl_array=[@CNTL@] freq_array=[@FREQ@] duty_cycle=0.5 init_phase=@PHASE@
+ rise_delay=1p fall_delay=1p)
.model loop_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model loop_inv d_inverter(rise_delay=1p fall_delay=1p)
.model loop_zero d_pulldown
aosc VCTRL ckm_d loop_osc
ackm_b ckm_d ckm_b loop_inv
azero zero loop_zero
arelease_in [DIV_RSTN] [release_d] loop_adc
async1 release_d ckm_b zero zero release1 release1_b loop_ff
async2 release1 ckm_b zero zero release2 release2_b loop_ff

* behavioural divq: CK_i toggles on CKM rising, CK_q takes CK_i on CKM falling
* Digital nodes carry a _d suffix, since ngspice's names ignore case and CKI would be the analog node.
acki cki_b ckm_d zero release2_b cki_d cki_b loop_ff
ackq cki_d ckm_b zero release2_b ckq_d ckq_b loop_ff
aout [cki_d ckq_d] [cki_source ckq_source] loop_dac
Rcki_source cki_source CKI 200
Rckq_source ckq_source CKQ 200

* wire loads
Cw_ib_cp IB_CP 0 {cwire}
Cw_ib_fd IB_FD 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_vctrl VCTRL 0 {cwire}
Cw_vint VINT 0 {cwire}
Cw_cki CKI 0 {cwire}
Cw_ckq CKQ 0 {cwire}
Cw_ref REF 0 {cwire}
Cw_si SI 0 {cwire}
Cw_sq SQ 0 {cwire}

* preset control voltage
.ic v(VCTRL)={vpre} v(VINT)={vpre}

.tran 1p @TSTOP@ 0 @STEP@

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
run
wrdata settle.txt v(REF) v(CKI) v(CKQ) v(VINT) v(VCTRL) v(PD_EN) v(LOCKED) v(DIV_RSTN)
.endc
