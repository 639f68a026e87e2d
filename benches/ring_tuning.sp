* ring tuning at the run's corner: the ring with its first divider and output buffer running
* Each run starts from zero (uic), because the operating point of the clamped ring with its
* dividers in reset does not always converge; the ring is released at 50 ps. Its frequency
* falls by about 1.5 % over the first 5 ns while the floating bank nodes settle, so the
* preset points are taken after that.
Vdd VDD 0 {vdd}
Vctrl VCTRL 0 {vdd/2}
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
Cw_cko CKO 0 {cwire}
Cw_ck2 CK2 0 {cwire}
Cw_clkout CLKOUT 0 {cwire}
Cload CLKOUT 0 20f

.csparam vdd_value={vdd}
.control
set noaskquit
foreach band @BANDS@
  let b3 = floor($band/8)
  let b2 = floor(($band - 8*b3)/4)
  let b1 = floor(($band - 8*b3 - 4*b2)/2)
  let b0 = $band - 8*b3 - 4*b2 - 2*b1
  alter vb0 dc = $&b0 * $&vdd_value
  alter vb1 dc = $&b1 * $&vdd_value
  alter vb2 dc = $&b2 * $&vdd_value
  alter vb3 dc = $&b3 * $&vdd_value
  foreach vc @VCTRLS@
    alter vctrl dc = $vc
    tran 1p @TSTOP@ 0 1p uic
    meas tran tfirst when v(cko)=$&vdd_value/2 rise=1 td=@TD@
    meas tran tlast when v(cko)=$&vdd_value/2 rise=8 td=@TD@
    let f = 7/(tlast - tfirst)
    echo tuning $band $vc $&f
    destroy all
  end
end
.endc
