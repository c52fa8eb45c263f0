okefa channel with equal tones at +7 and +12 MHz, whose third-order product lands on +2 MHz
.include ../lib/channel.inc
.param two_tone=0
ii_tone7 iinn iinp dc 0 sin(0 {two_tone} 7e6 0 0 90)
iq_tone7 qinn qinp dc 0 sin(0 {two_tone} 7e6 0 0 0)
ii_tone12 iinn iinp dc 0 sin(0 {two_tone} 12e6 0 0 90)
iq_tone12 qinn qinp dc 0 sin(0 {two_tone} 12e6 0 0 0)
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.include ../lib/trim_search.inc

.control
* peak current per tone and branch in 3 dB steps, unless set before this body
if $?two_tone_levels = 0
  set two_tone_levels = ( 1u 1.41u 2u 2.83u 4u 5.66u 8u 11.3u 16u 22.6u 32u 45.3u 64u 90.5u )
end

* 10 us to settle and the last 5 cycles of 1 MHz taken
foreach level $two_tone_levels
  alterparam two_tone = $level
  reset
  tran 1n 15.05u 10u 1n
  write two_tone_{$level}.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
end
.endc
.end
