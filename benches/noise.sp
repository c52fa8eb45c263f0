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
* every noise source's part of the output noise at 2 MHz alone, for the blocks' shares: with
* points per summary given, ngspice keeps each device's output noise density in the plot, and
* okefa/post.py sums them in power over the devices of each block
noise v(ioutp, ioutn) ii_ac lin 1 2meg 2meg 1
write noise_high_parts.raw all

* low range
alterparam range_high = 0
reset
ac dec 20 100k 10meg
write ac_low.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
noise v(ioutp, ioutn) ii_ac dec 20 100k 10meg
setplot previous
write noise_low.raw onoise_spectrum
noise v(ioutp, ioutn) ii_ac lin 1 2meg 2meg 1
write noise_low_parts.raw all
.endc
.end
