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

* behavioural ring and dividers: a quadrature oscillator at the CK_i rate
* The ring's gates load VCTRL with 5.8 fF (AC of the stopped ring at the preset, tt), under 0.2 % of C1.
Cring_gates VCTRL 0 6f
* x and y turn on the unit circle at 2 pi f_ring / N, with f_ring from this corner's tuning table.
* ngspice's trapezoidal rule keeps the circle, to 3 ppm of amplitude over 400 ns and 6 ppm of
* frequency at 5 ps steps. The 1 nF capacitors and currents in nA per rad/s keep the nodes near
* the circuit's own scale.
.func clock_rad(v) {2 * pi * pwl(v, @TABLE@)}
.func step_of(a) {0.5 * (1 + tanh(a))}
Cx x 0 1n
Cy y 0 1n
Bx 0 x I = {1n * clock_rad(V(VCTRL)) * step_of(20 * (V(DIV_RSTN) / vdd - 0.5)) * -V(y)}
By 0 y I = {1n * clock_rad(V(VCTRL)) * step_of(20 * (V(DIV_RSTN) / vdd - 0.5)) * V(x)}

* release
* The oscillator stands at x = 1 until DIV_RSTN rises and the clocks stay low until the gate opens
* in the quarter turn before the first CK_i edge. So CK_i first rises one period after the
* release and CK_q a quarter period later, as the transistor dividers do.
Cgate gate 0 1n
Bgate 0 gate I = {1n * 5e10 * step_of(20 * (V(x) - 0.5)) * step_of(20 * (-V(y) - 0.5)) * (1 - V(gate))}

* clocks at VDD levels, edges of about 14 ps
Bcki cki_source 0 V = {vdd * V(gate) * step_of(100 * V(y))}
Bckq ckq_source 0 V = {vdd * V(gate) * step_of(-100 * V(x))}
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
.ic v(VCTRL)={vpre} v(VINT)={vpre} v(x)=1 v(y)=0 v(gate)=0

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
