okefa model channel with a rising wanted tone, both ranges
.include ../lib/channel.inc
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.include ../lib/trim_search.inc

.control
* 10 us to settle and the last 10 cycles taken, as in the acceptance bench
* The low range takes ten times the input of the high range, so its levels run ten times as far.
foreach range_level 1 0
  alterparam range_high = $range_level
  if $range_level = 1
    set amplitudes = ( 2u 5u 10u 15u 20u 30u 40u 50u 60u 70u 80u 90u 100u 120u 150u 200u 300u )
  else
    set amplitudes = ( 20u 50u 100u 150u 200u 300u 400u 500u 600u 700u 800u 900u 1000u 1200u 1500u )
  end
  foreach amplitude $amplitudes
    alterparam tone_pos = $amplitude
    reset
    tran 2n 15.05u 10u 4n
    write linearity_{$range_level}_{$amplitude}.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
  end
end
.endc
.end
