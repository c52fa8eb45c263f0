okefa model channel with a rising wanted tone, both ranges
.include ../lib/channel.inc
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.include ../lib/trim_search.inc

.control
* 5 us to settle and the last 10 cycles taken, steps of at most 8 ns, as in the acceptance bench
* The low range takes ten times the input of the high range, so its levels run ten times as far.
* The levels reach 2.4 times the highest 1 dB input seen at the three corners (41 uA and 462 uA),
* and run dense about it, so that the 1 dB point is found between neighbouring levels.
foreach range_level 1 0
  alterparam range_high = $range_level
  if $range_level = 1
    set amplitudes = ( 2u 5u 10u 15u 20u 30u 40u 50u 60u 80u 100u )
  else
    set amplitudes = ( 20u 50u 100u 150u 200u 300u 400u 500u 600u 800u 1000u 1200u )
  end
  foreach amplitude $amplitudes
    alterparam tone_pos = $amplitude
    reset
    tran 2n 10.05u 5u 8n
    write linearity_{$range_level}_{$amplitude}.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
  end
end
.endc
.end
