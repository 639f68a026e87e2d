* hold leakage into the filter nodes: pumps disabled, PRESET low, both nodes held at VMID
Vdd VDD 0 {vdd}
Vpdn PDN 0 0
Vpreset PRESET 0 0
Vhold_vint VINT 0 {vdd/2}
Vhold_vctrl VCTRL 0 {vdd/2}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit method=gear
* the holding sources go to the VMID that the bias gives, so the preset switches see no voltage
op
let vmid_value = v(vmid)
alter vhold_vint dc = $&vmid_value
alter vhold_vctrl dc = $&vmid_value
tran 0.1n 20n 0 1n
wrdata hold.txt i(vhold_vint) i(vhold_vctrl) v(vmid)
.endc
