okefa image rejection with equal tones at +2 MHz and -2 MHz
.include lib/channel.inc
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.include lib/trim_search.inc

.control
* both tones, 10 us to settle and the last 20 cycles taken
* the stop time sits off 20 us, where a mismatch sample stopped with a timestep too small
alterparam tone_pos = 5u
alterparam tone_neg = 5u
reset
tran 2n 20.05u 0 4n
write irr.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)

* image tone alone, for what reaches the wanted bin
alterparam tone_pos = 0
reset
tran 2n 20.05u 0 4n
write irr_image.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.endc
.end
