* pll_ctrl in Icarus through d_cosim
* The path in sim_args is relative to the
* directory ngspice runs in, and `make rtl` writes the file. A missing file
* only prints "Unable to open input file" and leaves every output low, so a
* bench must fail when DIV_RSTN never rises. Every output is also low at the
* operating point, and the logic's own values cross mid-rail 31 ps into the run.
* The Verilator build from `make rtl-verilator` costs about a third of the CPU
* time and is used with simulation="build/rtl/pll_ctrl_cosim.so" and no sim_args.
.model pll_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model pll_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=20p t_fall=20p
.model pll_ctrl_logic d_cosim simulation="ivlng" sim_args=["build/rtl/pll_ctrl_cosim.vvp"]
+ delay=20p
Actrl_in [REF CKI RSTN SI SQ] [ctrl_ref ctrl_cki ctrl_rstn ctrl_si ctrl_sq] pll_ctrl_adc
Actrl [ctrl_ref ctrl_cki ctrl_rstn ctrl_si ctrl_sq]
+ [ctrl_b3 ctrl_b2 ctrl_b1 ctrl_b0 ctrl_t4 ctrl_t3 ctrl_t2 ctrl_t1 ctrl_t0 ctrl_s1 ctrl_s0
+ ctrl_ring_en ctrl_div_rstn ctrl_pd_en ctrl_fd_en ctrl_preset ctrl_locked ctrl_lol ctrl_cal_fail]
+ pll_ctrl_logic
Actrl_out [ctrl_b3 ctrl_b2 ctrl_b1 ctrl_b0 ctrl_t4 ctrl_t3 ctrl_t2 ctrl_t1 ctrl_t0 ctrl_s1 ctrl_s0
+ ctrl_ring_en ctrl_div_rstn ctrl_pd_en ctrl_fd_en ctrl_preset ctrl_locked ctrl_lol ctrl_cal_fail]
+ [B3 B2 B1 B0 T4 T3 T2 T1 T0 S1 S0 RING_EN DIV_RSTN PD_EN FD_EN PRESET LOCKED LOL CAL_FAIL]
+ pll_ctrl_dac
