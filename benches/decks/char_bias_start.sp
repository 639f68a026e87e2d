* bias start: from a supply ramp with PDN low, then from PDN released at a steady supply
* Both runs hold PRESET low, as in the sequencer's reset state. The start after PDN is over
* in about a nanosecond and needs steps under 10 ps, or the step control gives up on it. Gear
* integration, because trapezoidal steps ring by 1 % in the current through the measuring source.
* On the ramp the start-up fires near 0.3 V within about 0.4 ns. With 0.5 ns steps the step
* control gave up there at 0 C with the wire loads doubled, so the ramp runs at 0.1 ns steps and
* ends at 150 ns, some 55 ns after the current settles.
.param ramp=100n
Vdd VDD 0 PWL(0 0 {ramp} {vdd})
Vpdn_source pdn_source 0 0
Rpdn_source pdn_source PDN 200
Vpreset_source preset_source 0 0
Rpreset_source preset_source PRESET 200

.csparam vdd_value={vdd}
.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit method=gear
tran 0.1n 150n 0 0.1n
wrdata bias_ramp.txt i(vib_cp) v(vmid)
destroy all
alter @vdd[pwl] = [ 0 $&vdd_value 1e-6 $&vdd_value ]
alter @vpdn_source[pwl] = [ 0 $&vdd_value 1e-9 $&vdd_value 1.02e-9 0 ]
* The power-down operating point before the release fails at ss, 0 C without a shunt on every
* node. 1 Tohm settled it until the FD pump got its parked enable devices, and 10 Gohm settles it
* since, without moving the start (0.446 ns either way at tt, 105 C).
option rshunt=1e10
* At ss, 105 C with R and C at 0.8 the step control gave up on xbias.ng 7 ps after the release
* with 10 ps steps. 5 ps steps get through there and at ss, 0 C, and give the settling time of
* 2 ps steps within 1 ps.
tran 5p 10n 0 5p
wrdata bias_pdn.txt i(vib_cp) v(vmid)
.endc
