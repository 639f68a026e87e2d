* ring gain: every band on a staircase of VCTRL, with pll_div2 and pll_obuf as its load
* The including bench puts the header and netlist ahead of this deck and fills in the bands (in
* descending order), the staircase's PWL and the stop time.
Vdd VDD 0 {vdd}
Vctrl VCTRL 0 PWL(@STAIRS@)
Vb0 B0 0 0
Vb1 B1 0 0
Vb2 B2 0 0
Vb3 B3 0 0
Vring_en RING_EN 0 PWL(0 0 50p 0 70p {vdd})
Vrstn RSTN 0 PWL(0 0 100p 0 120p {vdd})

* ring and its load
xring VDD 0 VCTRL RING_EN B0 B1 B2 B3 CKO pll_ring
xdiv2 VDD 0 CKO RSTN CK2 pll_div2
xdivm VDD 0 CK2 0 VDD VDD CKM pll_divm
xobuf VDD 0 CKO CLKOUT pll_obuf
Cload CLKOUT 0 20f
Cw_cko CKO 0 {cwire}
Cw_ck2 CK2 0 {cwire}
Cw_ckm CKM 0 {cwire}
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
* from its start at VDD, and steps down. Each band runs from zero (uic). The step is a fiftieth
* of the period at the top of the band before, which is faster, and given for the first band.
* It stays at 3 ps or less, because longer steps lose the ring's start at RING_EN.
set tstep = @FIRST_STEP@
foreach band @BANDS@
  let b3 = floor($band/8)
  let b2 = floor(($band - 8*b3)/4)
  let b1 = floor(($band - 8*b3 - 4*b2)/2)
  let b0 = $band - 8*b3 - 4*b2 - 2*b1
  alter vb0 dc = $&b0 * $&vdd_value
  alter vb1 dc = $&b1 * $&vdd_value
  alter vb2 dc = $&b2 * $&vdd_value
  alter vb3 dc = $&b3 * $&vdd_value
  tran $tstep @TSTOP@ 0 $tstep uic
  wrdata ring_$band v(cko)
  meas tran top0 when v(cko)=$vhalf rise=1 td=1n
  meas tran top4 when v(cko)=$vhalf rise=5 td=1n
  let tstep_next = (top4 - top0)/200
  if tstep_next > 3e-12
    let tstep_next = 3e-12
  end
  set tstep = "$&tstep_next"
  destroy all
end
.endc
