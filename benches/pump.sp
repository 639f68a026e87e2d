* pump current scale: Icp at code 16 against the unit current from pll_bias
Vdd VDD 0 {vdd}
Vpdn PDN 0 0

* EN releases the flops' reset before the single REF edge, so UP alone is on from 0.1 ns
Vref REF 0 PWL(0 0 0.1n 0 0.12n {vdd})
Vcki CKI 0 0
Vckq CKQ 0 0
Ven EN 0 PWL(0 0 0.03n 0 0.05n {vdd})

* trim code 16
Vt0 T0 0 0
Vt1 T1 0 0
Vt2 T2 0 0
Vt3 T3 0 0
Vt4 T4 0 {vdd}

* bias and pump, the unit current through its own measuring source
xbias VDD 0 PDN IB_BIAS IB_FD VMID pll_bias
Vib IB_BIAS IB_CP 0
xqpdcp VDD 0 REF CKI CKQ EN IB_CP T0 T1 T2 T3 T4 VCTRL pll_qpdcp
Vvctrl VCTRL 0 {vdd/2}

* IB_FD into a copy of the FD pump's bias diode
Nfd1 IB_FD IB_FD fd1 0 nmos_lvt l=20n nfin=8 ; as the bias diode of pll_fdcp, eight in series
Nfd2 fd1 IB_FD fd2 0 nmos_lvt l=20n nfin=8 ; as above
Nfd3 fd2 IB_FD fd3 0 nmos_lvt l=20n nfin=8 ; as above
Nfd4 fd3 IB_FD fd4 0 nmos_lvt l=20n nfin=8 ; as above
Nfd5 fd4 IB_FD fd5 0 nmos_lvt l=20n nfin=8 ; as above
Nfd6 fd5 IB_FD fd6 0 nmos_lvt l=20n nfin=8 ; as above
Nfd7 fd6 IB_FD fd7 0 nmos_lvt l=20n nfin=8 ; as above
Nfd8 fd7 IB_FD 0 0 nmos_lvt l=20n nfin=8 ; as above
Cw_fd1 fd1 0 {cwire}
Cw_fd2 fd2 0 {cwire}
Cw_fd3 fd3 0 {cwire}
Cw_fd4 fd4 0 {cwire}
Cw_fd5 fd5 0 {cwire}
Cw_fd6 fd6 0 {cwire}
Cw_fd7 fd7 0 {cwire}
Cw_ref REF 0 {cwire}
Cw_en EN 0 {cwire}
Cw_ib_bias IB_BIAS 0 {cwire}
Cw_ib_cp IB_CP 0 {cwire}
Cw_ib_fd IB_FD 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_vctrl VCTRL 0 {cwire}

* The copy from IB to the UP source is drawn as 128/15: the DAC's fixed 32 fins and bit 4's 32
* at code 16 over the IB diode's 60, then eight times from the UP reference's 32 fins to the
* source's 256. The
* current is taken twice, so a pump still settling after the edge shows as a difference.
.control
set noaskquit
option noinit
tran 1p 1.4n 0 5p
meas tran iup_early avg i(vvctrl) from=0.6n to=0.9n
meas tran iup avg i(vvctrl) from=1.0n to=1.4n
meas tran ib avg i(vib) from=1.0n to=1.4n
let icp_ua = iup * 1e6
let ib_ua = ib * 1e6
let icp_copy = iup / ib
let settle_pct = 100 * abs(iup_early / iup - 1)
print icp_ua ib_ua icp_copy settle_pct
.endc
