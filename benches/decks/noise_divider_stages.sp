* output noise of each divider stage with its output inverter at the trip point, and the trip
* point of a detector flop's output inverter
* The including bench puts the header and netlist ahead of this deck and fills in the control lines.
Vdd VDD 0 {vdd}
Vcko CKO 0 0
Vck2_in CK2_IN 0 0
Vckm_in CKM_IN 0 0
Vrstn RSTN 0 {vdd}
Vs0 S0 0 {vdd}
Vs1 S1 0 {vdd}
Vrst_flop RST_FLOP 0 0
Vck_flop CK_FLOP 0 0

* Each stage runs on a clock of its own with the input capacitance of the next stage as its
* load (1.4 fF of pll_divm, 0.6 fF of pll_divq, and the CK_i and CK_q loads of the divider
* bench). In a chain, a stage whose output sits at its trip point leaves all the next one's
* latches half open, and the operating point does not converge.
xdiv2 VDD 0 CKO RSTN CK2 pll_div2
xdivm VDD 0 CK2_IN RSTN S0 S1 CKM pll_divm
xdivq VDD 0 CKM_IN RSTN CKI CKQ pll_divq
Cck2 CK2 0 1.4f
Cckm CKM 0 0.6f
Ccki CKI 0 6f
Cckq CKQ 0 4f
Cw_ck2 CK2 0 {cwire}
Cw_ckm CKM 0 {cwire}
Cw_cki CKI 0 {cwire}
Cw_ckq CKQ 0 {cwire}

* a detector flop alone, for the DC trip point of its output inverter, which no load moves
xflop VDD 0 CK_FLOP RST_FLOP Q_FLOP QB_FLOP pll_qpdcp_dff
Cw_q_flop Q_FLOP 0 {cwire}

* Each source holds the input of a stage's output inverter (out, nq and f), whose driver is
* regenerative and has no stable DC point with its output at VDD/2.
Vhold_div2 xdiv2.out 0 {vdd/2} AC 1
Vhold_divm xdivm.nq 0 {vdd/2} AC 1
Vhold_divq xdivq.f 0 {vdd/2} AC 1
Vhold_flop QB_FLOP 0 {vdd/2}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit rshunt=1e12
@STEPS@
.endc
