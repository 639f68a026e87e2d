* hold leakage into the filter nodes: pumps disabled, PRESET low, both nodes held at the window's ends and at VMID
Vdd VDD 0 {vdd}
Vpdn PDN 0 0
Vpreset PRESET 0 0
Vhold_vint VINT 0 @LOW@
Vhold_vctrl VCTRL 0 @LOW@

.control
set noaskquit
set num_threads=1
option noinit method=gear
* window bottom, then VMID as the bias gave it there, then the window top
op
echo hold @LOW@ $&i(vhold_vint) $&i(vhold_vctrl) $&v(vmid)
let vmid_op = v(vmid)
set vmid_held = $&vmid_op
foreach held $vmid_held @HIGH@
  alter vhold_vint dc = $held
  alter vhold_vctrl dc = $held
  op
  echo hold $held $&i(vhold_vint) $&i(vhold_vctrl) $&v(vmid)
end
.endc
