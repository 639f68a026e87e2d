* Fixed codes in place of the control logic (development deck only)
Vpdn PDN 0 0
Vring_en RING_EN 0 {vdd}
Vdiv_rstn DIV_RSTN 0 {vdd}
Vpd_en PD_EN 0 PWL(0 0 {tenable} 0 {tenable+20p} {vdd})
Vfd_en FD_EN 0 0
Vpreset PRESET 0 0
Vb0 B0 0 0
Vb1 B1 0 0
Vb2 B2 0 {vdd}
Vb3 B3 0 {vdd}
Vt0 T0 0 0
Vt1 T1 0 0
Vt2 T2 0 0
Vt3 T3 0 0
Vt4 T4 0 {vdd}
Vs0 S0 0 {vdd}
Vs1 S1 0 {vdd}
Vlocked LOCKED 0 0
