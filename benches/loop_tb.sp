* supply and reference, whose edges the bench fills in
Vdd VDD 0 {vdd}
Vref_source ref_source 0 PWL(0 0
@REF_EDGES@
+ )
Rref_source ref_source REF 200

* pll and its output load
xpll VDD 0 REF PDN RING_EN DIV_RSTN PD_EN FD_EN PRESET B0 B1 B2 B3 T0 T1 T2 T3 T4 S0 S1
+ CKI CKQ SI SQ CLKOUT pll_core
Cload CLKOUT 0 20f

* preset control voltage
.ic v(xpll.VCTRL)={vpre} v(xpll.VINT)={vpre}

* Steps of 2.8 ps, 50 a cycle at 7 GHz. This run gives the count, the sign and the power, and
* the phase-step figures, which needed 2 ps at ss, come from the settling run.
.tran 1p 320n 0 2.8p

.control
set wr_singlescale
set wr_vecnames
* KLU instead of the default sparse solver: the same steps and waveforms at a fifth less CPU
* on this netlist. The shorter decks keep the default, because KLU lost the operating point of
* the bias and pump at ss, 0 C.
option noinit klu
run
wrdata loop.txt v(REF) v(CKI) v(CKQ) v(CLKOUT) v(xpll.VINT) v(xpll.VCTRL) i(Vdd) v(PD_EN) v(LOCKED) v(DIV_RSTN)
.endc
