* pll_ctrl co-simulation smoke test (Icarus through d_cosim)

.param vdd=0.70
.param tref=4n
.param tstart=40n
.param offset=50p

* Supply, reset and clocks
Vvdd VDD 0 {vdd}
Vrstn RSTN 0 PWL(0 0 10n 0 10.05n {vdd})
Vref REF 0 PULSE(0 {vdd} 2n 20p 20p {tref/2-20p} {tref})
Vcki CKI 0 PULSE(0 {vdd} {tstart+2n+offset} 20p 20p {tref/2-20p} {tref})
Vsi SI 0 0
Vsq SQ 0 0

.include pll_ctrl_cosim.inc

.control
set num_threads=1
tran 2p 340n 0 2p
rusage time

* Timing
let tlock = 0
let tdiv = 0
let tring = 0
let tpd = 0
let tfd = 0
meas tran tlock WHEN v(locked)=0.35 RISE=1
meas tran tdiv WHEN v(div_rstn)=0.35 RISE=1
meas tran tring WHEN v(ring_en)=0.35 RISE=1
meas tran tpd WHEN v(pd_en)=0.35 RISE=1
meas tran tfd WHEN v(fd_en)=0.35 FALL=1

* Codes and flags at the end
let last = length(time) - 1
let high = 0.35
let band = 8*(v(b3)[last] gt high) + 4*(v(b2)[last] gt high) + 2*(v(b1)[last] gt high) + (v(b0)[last] gt high)
let icp = 16*(v(t4)[last] gt high) + 8*(v(t3)[last] gt high) + 4*(v(t2)[last] gt high) + 2*(v(t1)[last] gt high) + (v(t0)[last] gt high)
let msel = 2*(v(s1)[last] gt high) + (v(s0)[last] gt high)
let flags = 64*(v(ring_en)[last] gt high) + 32*(v(div_rstn)[last] gt high) + 16*(v(pd_en)[last] gt high)
let flags = flags + 8*(v(fd_en)[last] gt high) + 4*(v(preset)[last] gt high) + 2*(v(locked)[last] gt high)
let flags = flags + (v(lol)[last] gt high) + 128*(v(cal_fail)[last] gt high)
print tlock tdiv tring tpd tfd band icp msel flags

* The wrapper writes CONFIG with start from preset on the REF edge at 14 ns,
* and RING_EN rises with DIV_RSTN at 22 ns, as the whole-loop bench expects.
* The first CK_i edge comes with the REF edge at 42 ns. Three periods of
* count pipeline and 64 good cycles put LOCKED on the REF edge at 310 ns.
* A check whose vector is missing reads false, so every check must count a pass.
let passed = 0
if tlock gt 309.9n and tlock lt 310.2n
  let passed = passed + 1
else
  echo "smoke: LOCKED rose at the wrong time"
end
if tdiv gt 21.9n and tdiv lt 22.2n
  let passed = passed + 1
else
  echo "smoke: DIV_RSTN rose at the wrong time"
end
if tring gt 21.9n and tring lt 22.2n
  let passed = passed + 1
else
  echo "smoke: RING_EN rose at the wrong time"
end
if tpd gt 27.9n and tpd lt 28.2n
  let passed = passed + 1
else
  echo "smoke: PD_EN rose at the wrong time"
end
if tfd gt 309.9n and tfd lt 310.2n
  let passed = passed + 1
else
  echo "smoke: FD_EN did not fall with LOCKED"
end
if band eq 8 and icp eq 16 and msel eq 3
  let passed = passed + 1
else
  echo "smoke: wrong codes on the bridged outputs"
end
if flags eq 114
  let passed = passed + 1
else
  echo "smoke: wrong flags on the bridged outputs"
end
if passed eq 7
  echo "smoke: PASS"
  quit 0
end
echo "smoke: FAIL"
quit 1
.endc
.end
