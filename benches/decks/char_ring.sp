* ring gain: every band on a staircase of VCTRL, with pll_div2 and pll_obuf as its load
* The including bench puts the header and netlist ahead of this deck and fills in the bands (in
* descending order), the five control voltages (descending), the settling time ahead of each
* window, the periods in a window, and the first band's window and step.
Vdd VDD 0 {vdd}
Vctrl VCTRL 0 PWL(0 {vdd/2} 1n {vdd/2})
Vb0 B0 0 0
Vb1 B1 0 0
Vb2 B2 0 0
Vb3 B3 0 0
Vring_en RING_EN 0 PWL(0 0 50p 0 70p {vdd})
Vrstn RSTN 0 PWL(0 0 100p 0 120p {vdd})

* ring and its load; pll_divm is its input capacitance alone, as in the ring bench
xring VDD 0 VCTRL RING_EN B0 B1 B2 B3 CKO pll_ring
xdiv2 VDD 0 CKO RSTN CK2 pll_div2
xobuf VDD 0 CKO CLKOUT pll_obuf
Cdivm CK2 0 1.4f
Cload CLKOUT 0 20f
Cw_cko CKO 0 {cwire}
Cw_ck2 CK2 0 {cwire}
Cw_clkout CLKOUT 0 {cwire}
Cw_vctrl VCTRL 0 {cwire}
Cw_ring_en RING_EN 0 {cwire}
Cw_rstn RSTN 0 {cwire}

.csparam vdd_value={vdd}
.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = vdd_value/2
set vhalf = "$&half"

* The staircase starts at the top of the window, where the head bias node PB settles fastest
* from its start at VDD, and steps down. PB settles more slowly at the bottom of the window, so
* the lower points wait longer. Each band runs from zero (uic).
* Each window holds @PERIODS@ periods of the band's slowest point. That point is taken as 1.3
* times slower than the slowest point of the band before, which is faster, and the first band's
* window is given. The step is a fiftieth of the period at the top of the band before, and at
* most 3 ps, because longer steps lose the ring's start at RING_EN.
set v0 = @V0@
set v1 = @V1@
set v2 = @V2@
set v3 = @V3@
set v4 = @V4@
set tstep = @FIRST_STEP@
set window = @FIRST_WINDOW@
foreach band @BANDS@
  let b3 = floor($band/8)
  let b2 = floor(($band - 8*b3)/4)
  let b1 = floor(($band - 8*b3 - 4*b2)/2)
  let b0 = $band - 8*b3 - 4*b2 - 2*b1
  alter vb0 dc = $&b0 * $&vdd_value
  alter vb1 dc = $&b1 * $&vdd_value
  alter vb2 dc = $&b2 * $&vdd_value
  alter vb3 dc = $&b3 * $&vdd_value

  * window k runs from wk to ek, and VCTRL steps 20 ps after the window before
  let w0 = @SETTLE0@
  let e0 = w0 + $window
  let w1 = e0 + @SETTLE1@
  let e1 = w1 + $window
  let w2 = e1 + @SETTLE2@
  let e2 = w2 + $window
  let w3 = e2 + @SETTLE3@
  let e3 = w3 + $window
  let w4 = e3 + @SETTLE4@
  let e4 = w4 + $window
  let s1 = e0 + 20e-12
  let s2 = e1 + 20e-12
  let s3 = e2 + 20e-12
  let s4 = e3 + 20e-12
  alter @vctrl[pwl] = [ 0 $v0 $&e0 $v0 $&s1 $v1 $&e1 $v1 $&s2 $v2 $&e2 $v2 $&s3 $v3 $&e3 $v3 $&s4 $v4 $&e4 $v4 ]
  echo window $band $v0 $&w0 $&e0
  echo window $band $v1 $&w1 $&e1
  echo window $band $v2 $&w2 $&e2
  echo window $band $v3 $&w3 $&e3
  echo window $band $v4 $&w4 $&e4
  set tstop = "$&e4"
  tran $tstep $tstop 0 $tstep uic
  wrdata ring_$band v(cko)

  meas tran top0 when v(cko)=$vhalf rise=1 td=$&w0
  meas tran top2 when v(cko)=$vhalf rise=3 td=$&w0
  meas tran bottom0 when v(cko)=$vhalf rise=1 td=$&w4
  meas tran bottom2 when v(cko)=$vhalf rise=3 td=$&w4
  let tstep_next = (top2 - top0)/100
  if tstep_next > 3e-12
    let tstep_next = 3e-12
  end
  set tstep = "$&tstep_next"
  let window_next = @PERIODS@ * 1.3 * (bottom2 - bottom0)/2
  set window = "$&window_next"
  destroy all
end
.endc
