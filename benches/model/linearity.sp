okefa model channel with a rising wanted tone, both ranges
.include ../lib/channel.inc
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.include ../lib/trim_search.inc

.control
* 10 us to settle and the last 10 cycles taken, as in the acceptance bench
foreach range_level 1 0
  alterparam range_high = $range_level
  let step = 0
  foreach amplitude 2u 5u 10u 15u 20u 30u 40u 50u 60u 70u 80u 90u 100u 120u 150u 200u 300u
    alterparam tone_pos = $amplitude
    reset
    tran 2n 15.05u 10u 4n
    write linearity_{$range_level}_{$amplitude}.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
  end
end
.endc
.end
