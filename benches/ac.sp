okefa centre frequency, transimpedance and range step
.include lib/channel.inc
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.include lib/trim_search.inc

.control
* high range, wanted and image
ac dec 100 1k 8meg
write ac_high.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
alterparam q_phase = 90
reset
ac dec 100 1k 8meg
write ac_high_image.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)

* low range, wanted and image
alterparam q_phase = -90
alterparam range_high = 0
reset
ac dec 100 1k 8meg
write ac_low.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
alterparam q_phase = 90
reset
ac dec 100 1k 8meg
write ac_low_image.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.endc
.end
