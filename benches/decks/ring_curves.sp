* ring tuning curves: every band over the control window, with pll_div2 and pll_obuf as its load
* The including bench puts the header and netlist ahead of this deck and replaces @VCTRLS@ and
* @BANDS@ with the control voltages and the band codes, both in ascending order.
.param vset={vdd/2} pbset={vdd/2}
Vdd VDD 0 {vdd}
Vctrl VCTRL 0 {vset}
Vb0 B0 0 0
Vb1 B1 0 0
Vb2 B2 0 0
Vb3 B3 0 0
Vring_en RING_EN 0 PWL(0 0 50p 0 70p {vdd})
Vrstn RSTN 0 PWL(0 0 100p 0 120p {vdd})

* ring and its load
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
Cw_b0 B0 0 {cwire}
Cw_b1 B1 0 {cwire}
Cw_b2 B2 0 {cwire}
Cw_b3 B3 0 {cwire}

* Each point starts from zero (uic) but for VDD and the head bias PB, which starts at its
* operating point. From zero, PB begins at VDD and only the starved mirror current pulls it
* down, several nanoseconds at the low end of the window. From the operating point of the
* clamped ring, the floating bank capacitors start across a high stage output and take as long
* to recover. PB depends on VCTRL alone, so one operating point at band 0 serves every band.
.ic v(VDD)={vdd} v(xring.PB)={pbset}

.csparam vdd_value={vdd}
.control
set noaskquit
set num_threads=1
let half = vdd_value/2
set vhalf = "$&half"

* The count takes eight periods from the second rising edge after 2 ns (an even count, because
* the divider's load alternates between periods), and the frequencies of both halves are printed
* so the bench can reject a point that had not settled. The first edge is skipped because meas
* put it 1.5 ps before td in one run, which moved that run's first half by 0.24 %. Each run lasts eleven periods of a slower point after the
* settling time: the band below at this VCTRL, or band 0 at the VCTRL below. The step is a
* fiftieth of a period 1.3 times shorter than that point's, and at most 2 ps: at ff and 0 C a
* 5 ps step stopped on PB with "Timestep too small". A run that stops short is retried once
* with a 0.7 ps step, and one that stops short again is reported as failed.
set settle = 2e-9
set band0 = 1e9
foreach vc @VCTRLS@
  alterparam vset = $vc
  reset
  op
  let pb_op = v(xring.pb)
  set pb = "$&pb_op"
  destroy all
  alterparam pbset = $pb
  reset
  set slower = "$band0"
  foreach band @BANDS@
    let b3 = floor($band/8)
    let b2 = floor(($band - 8*b3)/4)
    let b1 = floor(($band - 8*b3 - 4*b2)/2)
    let b0 = $band - 8*b3 - 4*b2 - 2*b1
    alter vb0 dc = $&b0 * $&vdd_value
    alter vb1 dc = $&b1 * $&vdd_value
    alter vb2 dc = $&b2 * $&vdd_value
    alter vb3 dc = $&b3 * $&vdd_value
    let run_length = $settle + 11/$slower
    set tstop = "$&run_length"
    let step_length = 1/(50*1.3*$slower)
    if step_length > 2e-12
      let step_length = 2e-12
    end
    set tstep = "$&step_length"
    tran $tstep $tstop 0 $tstep uic
    let reached = time[length(time) - 1]
    if reached < 0.999 * $tstop
      echo retried $band $vc
      destroy all
      tran 0.7p $tstop 0 0.7p uic
      let reached = time[length(time) - 1]
      if reached < 0.999 * $tstop
        echo failed $band $vc
      end
    end
    meas tran edge0 when v(cko)=$vhalf rise=2 td=$settle
    meas tran edge4 when v(cko)=$vhalf rise=6 td=$settle
    meas tran edge8 when v(cko)=$vhalf rise=10 td=$settle
    let f = 8/(edge8 - edge0)
    let first_half = 4/(edge4 - edge0)
    let second_half = 4/(edge8 - edge4)
    echo point $band $vc $&f $&first_half $&second_half
    set slower = "$&f"
    if $band = 0
      set band0 = "$&f"
    end
    destroy all
  end
end
.endc
