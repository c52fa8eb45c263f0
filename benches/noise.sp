okefa input-referred current noise at 2 MHz in both ranges
.include lib/channel.inc
.include lib/trim_search.inc

.control
* high range
ac dec 20 100k 10meg
write ac_high.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
noise v(ioutp, ioutn) ii_ac dec 20 100k 10meg
setplot previous
write noise_high.raw onoise_spectrum

* low range
alterparam range_high = 0
reset
ac dec 20 100k 10meg
write ac_low.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
noise v(ioutp, ioutn) ii_ac dec 20 100k 10meg
setplot previous
write noise_low.raw onoise_spectrum
.endc
.end
