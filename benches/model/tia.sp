okefa_tia characterised for the model: transimpedance, input and output impedance, swing, third order
* The deck above this body sets vcm_level, the filter's trip point at the chosen supply.
.param range_high=1
vdd vdd 0 {vdd}
vdd33 vdd33 0 {vdd33}
vrange range 0 {vdd*range_high}
vcm vcm 0 {vcm_level}
iib ib 0 10u
xtia inp inn outp outn vcm range ib vdd vdd33 0 okefa_tia

* a current pushed into inp and drawn from inn, and one into the outputs for their impedance
iin inn inp dc 0 ac 1
iout outn outp dc 0 ac 0

* two tones at 7 and 12 MHz, whose third-order product lands on 2 MHz, from the channel's mixer model,
* whose resistance sets the TIA's loop gain and so its distortion
.param tone=0 rmix=1t
rmix_p inp mix {rmix} noisy=0
rmix_n inn mix {rmix} noisy=0
cmix_p inp 0 1p
cmix_n inn 0 1p
itone7 inn inp dc 0 sin(0 {tone} 7meg 0 0 90)
itone12 inn inp dc 0 sin(0 {tone} 12meg 0 0 90)

* filter input load, one input cell of 0.25 pF and the wire
cload_p outp 0 0.29p
cload_n outn 0 0.29p

.control
foreach level 1 0
  alterparam range_high = $level
  reset
  alter @iin[acmag] = 1
  alter @iout[acmag] = 0
  ac lin 1 2meg 2meg
  let zt = v(outp) - v(outn)
  let zin = v(inp) - v(inn)
  let zt_re = real(zt)
  let zt_im = imag(zt)
  let zin_re = real(zin)
  let zin_im = imag(zin)
  echo "tia range_high $level zt_re $&zt_re zt_im $&zt_im zin_re $&zin_re zin_im $&zin_im"
  alter @iin[acmag] = 0
  alter @iout[acmag] = 1
  ac lin 1 2meg 2meg
  let zout = mag(v(outp) - v(outn))
  echo "tia range_high $level zout $&zout"

  * differential output against a slow input current, out to where the output swing runs out
  * The low range folds near 1 mA at ff_hot, so the sweep goes half as far again.
  alter @iout[acmag] = 0
  dc iin -1.5m 1.5m 5u
  let swing = v(outp) - v(outn)
  if $level = 1
    wrdata tia_swing_high.txt swing
  else
    wrdata tia_swing_low.txt swing
  end

  * the tones at a tenth of the output limit, where the product still rises 3 dB per dB, and the
  * last whole microsecond taken
  alterparam rmix = 2k
  if $level = 1
    alterparam tone = 8u
  else
    alterparam tone = 80u
  end
  reset
  tran 0.25n 4.05u 3u 0.25n
  let two_tone = v(outp) - v(outn)
  if $level = 1
    wrdata tia_two_tone_high.txt two_tone
  else
    wrdata tia_two_tone_low.txt two_tone
  end
  alterparam tone = 0
  alterparam rmix = 1t
end
.endc
.end
