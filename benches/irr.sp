okefa image rejection with equal tones at +2 MHz and -2 MHz
.include lib/channel.inc
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.include lib/trim_search.inc

.control
* both tones, 3 us to settle and the last 10 cycles taken: at tt the rejection over 4 cycles ending
* at 6 us already equals that over 20 cycles ending at 20 us to 0.001 dB, and at tt and ss_cold the
* last 10 cycles to 8.05 us give the rejection of those to 10.05 us within 0.001 dB
* steps of at most 8 ns: against 4 ns, 0.007 dB of rejection and 0.06% of the wanted tone at tt
* the stop time sits off a whole microsecond, where a mismatch sample once stopped with a timestep too small
alterparam tone_pos = 5u
alterparam tone_neg = 5u
reset
tran 2n 8.05u 0 8n
write irr.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)

* image tone alone, for what reaches the wanted bin
alterparam tone_pos = 0
reset
tran 2n 8.05u 0 8n
write irr_image.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.endc
.end
