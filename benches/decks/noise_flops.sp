* output noise of the detector flops with their output inverters at the trip point
* The including bench puts the header and netlist ahead of this deck and fills in the trim
* bits, the lock VCTRL, the trip point of the flops' output inverter and the control lines.
Vdd VDD 0 {vdd}
Vpdn PDN 0 0
Vref REF 0 0
Vcki CKI 0 0
Vckq CKQ 0 0
Ven EN 0 {vdd}
Vt0 T0 0 {@T0@*vdd}
Vt1 T1 0 {@T1@*vdd}
Vt2 T2 0 {@T2@*vdd}
Vt3 T3 0 {@T3@*vdd}
Vt4 T4 0 {@T4@*vdd}
Vvctrl VCTRL 0 @VCTRL@

xbias VDD 0 PDN IB_CP IB_FD VMID pll_bias
xqpdcp VDD 0 REF CKI CKQ EN IB_CP T0 T1 T2 T3 T4 VCTRL pll_qpdcp
Cw_ib_cp IB_CP 0 {cwire}
Cw_ib_fd IB_FD 0 {cwire}
Cw_vmid VMID 0 {cwire}

* The source holds QB of both flops, the input of each output inverter, at the trip point
* that the divider stage deck finds on a flop of its own. The flop is regenerative, so Q has
* no stable DC point at VDD/2, and the held inverter alone sets the output noise. Both QB
* nodes hang from the one ideal source through 0 V sources, so neither flop's noise reaches
* the other.
Vhold HOLD 0 @TRIP@ AC 1
Vhold_up xqpdcp.upb HOLD 0
Vhold_dn xqpdcp.dnb HOLD 0

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit rshunt=1e12
@STEPS@
.endc
