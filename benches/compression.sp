okefa compression of the wanted tone on the transistor channel, both ranges
.include lib/channel.inc
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.include lib/trim_search.inc

.control
* in each range a tone for 400 mVpp at the output in the small-signal gain, and one a tenth of it
* 5 us to settle and the last 6 cycles taken
* Steps of at most 4 ns: with 8 ns the planted fault sink_on_bias stopped at tt with a timestep too
* small, where 4 ns gives its figures.
foreach range_level 1 0
  alterparam range_high = $range_level
  alterparam tone_pos = 0
  reset
  ac lin 1 2meg 2meg
  let gain = abs(v(ioutp) - v(ioutn) + j(v(qoutp) - v(qoutn)))/2
  let large = 0.2/gain
  let small = large/10
  set level_large = "$&large"
  set level_small = "$&small"
  echo "compression range_high $range_level tone $level_large"

  set level = large
  foreach tone $level_large $level_small
    alterparam tone_pos = $tone
    reset
    tran 2n 8.05u 5u 4n
    write compression_{$range_level}_{$level}.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
    set level = small
  end
end
.endc
.end
