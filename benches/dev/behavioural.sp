* Behavioural stand-ins for the PLL blocks (development deck only, never signed off)

* Digital constants and bridges
.model dev_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dev_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.model dev_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model dev_inv d_inverter(rise_delay=10p fall_delay=10p)
.model dev_delay d_buffer(rise_delay=30p fall_delay=30p)
.model dev_and d_and(rise_delay=5p fall_delay=5p)
.model dev_or d_or(rise_delay=5p fall_delay=5p)
.model dev_one d_pullup
.model dev_zero d_pulldown

* bias: ideal unit currents and VMID
.subckt beh_bias VDD VSS PDN IB_CP IB_FD VMID
Icp IB_CP VSS 10u
Ifd IB_FD VSS 10u
Evmid vmid_ideal VSS VDD VSS 0.5
Rvmid vmid_ideal VMID 1k
.ends beh_bias

* ring: linear gain around each band, band step fixed
.subckt beh_ring VDD VSS VCTRL RING_EN B0 B1 B2 B3 CKO params: f0=7.0e9 kvco=13.2e9 vmid=0.36 fstep=1.0e9 band0=12
Bcode code VSS V = (v(B0)>vdd/2) + 2*(v(B1)>vdd/2) + 4*(v(B2)>vdd/2) + 8*(v(B3)>vdd/2)
Bctl ctl VSS V = v(VCTRL) - vmid + (v(code) - band0)*fstep/kvco
aosc ctl cko_d dev_osc
.model dev_osc d_osc(cntl_array=[-0.5 0.5] freq_array=[{f0-0.5*kvco} {f0+0.5*kvco}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
abr [cko_d] [CKO] dev_dac
.ends beh_ring

* dividers: d_fdiv has no reset, so RSTN is ignored here
.subckt beh_div2 VDD VSS CK RSTN Q
ain [CK] [ck_d] dev_adc
adiv ck_d q_d dev_div2
.model dev_div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=10p fall_delay=10p)
aout [q_d] [Q] dev_dac
.ends beh_div2

.subckt beh_divm VDD VSS CK RSTN S0 S1 Q
ain [CK] [ck_d] dev_adc
adiv ck_d q_d dev_div7
.model dev_div7 d_fdiv(div_factor=7 high_cycles=4 i_count=0 rise_delay=10p fall_delay=10p)
aout [q_d] [Q] dev_dac
.ends beh_divm

.subckt beh_divq VDD VSS CK RSTN CKI CKQ
ain [CK] [ck_d] dev_adc
adiv ck_d cki_d dev_divq
.model dev_divq d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=10p fall_delay=10p)
ainv ck_d ckb_d dev_inv
aone one_d dev_one
azero zero_d dev_zero
aslave cki_d ckb_d zero_d zero_d ckq_d ckqb_d dev_ffnr
.model dev_ffnr d_dff(clk_delay=10p rise_delay=10p fall_delay=10p)
aout [cki_d ckq_d] [CKI CKQ] dev_dac
.ends beh_divq

* quadrature detector and pump: flops cleared by one pulse from the CKQ edge
.subckt beh_qpdcp VDD VSS REF CKI CKQ EN IB T0 T1 T2 T3 T4 VCTRL params: iunit=2.1875u
ain [REF CKI CKQ EN] [ref_d cki_d ckq_d en_d] dev_adc
aone one_d dev_one
azero zero_d dev_zero
adel ckq_d ckq_late dev_delay
ainv ckq_late ckq_late_b dev_inv
apulse [ckq_d ckq_late_b] pulse_d dev_and
aenb en_d enb_d dev_inv
arst [pulse_d enb_d] rst_d dev_or
aup one_d ref_d zero_d rst_d up_d upb_d dev_ffs
adn one_d cki_d zero_d rst_d dn_d dnb_d dev_ffs
.model dev_ffs d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p set_load=0 )
aout [up_d dn_d] [up dn] dev_dac
Bcode code VSS V = 16 + (v(T0)>vdd/2) + 2*(v(T1)>vdd/2) + 4*(v(T2)>vdd/2) + 8*(v(T3)>vdd/2) + 16*(v(T4)>vdd/2)
Bpump VSS VCTRL I = iunit*v(code)*(v(up) - v(dn))/vdd
Rib IB VDD 20k
.ends beh_qpdcp

* frequency comparator: samplers only, no slip pump (the run starts near lock)
.subckt beh_fdcp VDD VSS REF CKI CKQ EN IB VINT SI SQ
ain [REF CKI CKQ] [ref_d cki_d ckq_d] dev_adc
aone one_d dev_one
azero zero_d dev_zero
asi cki_d ref_d zero_d zero_d si_d sib_d dev_ffnr2
asq ckq_d ref_d zero_d zero_d sq_d sqb_d dev_ffnr2
.model dev_ffnr2 d_dff(clk_delay=10p rise_delay=10p fall_delay=10p)
aout [si_d sq_d] [SI SQ] dev_dac
Rib IB VDD 20k
.ends beh_fdcp

* filter
.subckt beh_filter VSS VCTRL VINT VMID PRESET params: r=1.6k c=85p c1=3.5p
R1 VCTRL VINT {r*rfactor}
C1 VINT VSS {c*cfactor}
C2 VCTRL VSS {c1*cfactor}
Spre1 VCTRL VMID PRESET VSS dev_sw
Spre2 VINT VMID PRESET VSS dev_sw
.model dev_sw sw(vt={vdd/2} ron=100 roff=1e12)
.ends beh_filter

* output buffer
.subckt beh_obuf VDD VSS A Y
Eout Y VSS A VSS 1
.ends beh_obuf
