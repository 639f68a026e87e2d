* Detector and pump for the mismatch seeds: one cycle at one trim code
* The including script puts the header and a seed's netlist ahead of this deck and fills in the
* name of the output file, the code's bits and VMID from the FD deck of the same seed. The code's
* mirror (PG with its 1 pF) takes tens of ns to follow a new code, so each code is a run of its
* own from its own operating point. Seed 0 saves that operating point, and every later seed
* starts from it as nodesets. Without them every run began with gmin stepping of the
* sixteen-high stacks, which took more CPU time than the transient.
@NODESET@
Vdd VDD 0 {vdd}
Vpdn PDN 0 0

* One short cycle: REF 0.35 ns ahead of CK_i, CK_q 0.5 ns after CK_i. The seeds' current
* ratios to seed 0 agree within 0.06 % with those of the 0.5 ns and 1 ns cycle (ff, 0 C).
Vref REF 0 PWL(0 0 0.1n 0 0.12n {vdd})
Vcki CKI 0 PWL(0 0 0.45n 0 0.47n {vdd})
Vckq CKQ 0 PWL(0 0 0.95n 0 0.97n {vdd})
Ven EN 0 PWL(0 0 0.03n 0 0.05n {vdd})

* trim code
Vt0 T0 0 {@T0@*vdd}
Vt1 T1 0 {@T1@*vdd}
Vt2 T2 0 {@T2@*vdd}
Vt3 T3 0 {@T3@*vdd}
Vt4 T4 0 {@T4@*vdd}

* bias, detector and pump; IB_FD goes into a copy of the FD pump's bias diode
xbias VDD 0 PDN IB_CP IB_FD VMID pll_bias
xqpdcp VDD 0 REF CKI CKQ EN IB_CP T0 T1 T2 T3 T4 VCTRL pll_qpdcp
Nfd1 IB_FD IB_FD fd1 0 nmos_lvt l=20n nfin=8 ; as the bias diode of pll_fdcp, eight in series
Nfd2 fd1 IB_FD fd2 0 nmos_lvt l=20n nfin=8 ; as above
Nfd3 fd2 IB_FD fd3 0 nmos_lvt l=20n nfin=8 ; as above
Nfd4 fd3 IB_FD fd4 0 nmos_lvt l=20n nfin=8 ; as above
Nfd5 fd4 IB_FD fd5 0 nmos_lvt l=20n nfin=8 ; as above
Nfd6 fd5 IB_FD fd6 0 nmos_lvt l=20n nfin=8 ; as above
Nfd7 fd6 IB_FD fd7 0 nmos_lvt l=20n nfin=8 ; as above
Nfd8 fd7 IB_FD 0 0 nmos_lvt l=20n nfin=8 ; as above
Vvctrl VCTRL 0 @VMID@
Cw_ib_cp IB_CP 0 {cwire}
Cw_ib_fd IB_FD 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_fd1 fd1 0 {cwire}
Cw_fd2 fd2 0 {cwire}
Cw_fd3 fd3 0 {cwire}
Cw_fd4 fd4 0 {cwire}
Cw_fd5 fd5 0 {cwire}
Cw_fd6 fd6 0 {cwire}
Cw_fd7 fd7 0 {cwire}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
@OPTION@
* At 10 ps the step was too coarse for the reset pulse at tt and 0 C (timestep too small)
tran 1p 1.0n 0 5p
wrdata @OUT@.txt v(ref) v(cki) v(ckq) i(vvctrl)
@SAVE@
.endc
