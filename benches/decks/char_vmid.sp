* VMID into the filter through the preset switches, both filter nodes from 0 V, bias running
* The tail is slow at ss, where VINT is still 0.2 mV short of VMID after 400 ns.
Vdd VDD 0 {vdd}
Vpdn PDN 0 0
Vpreset_source preset_source 0 PWL(0 0 1n 0 1.02n {vdd})
Rpreset_source preset_source PRESET 200
.ic v(VINT)=0 v(VCTRL)=0

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit method=gear
tran 0.1n 801n 0 0.5n
wrdata vmid.txt v(vint) v(vctrl) v(vmid)
.endc
