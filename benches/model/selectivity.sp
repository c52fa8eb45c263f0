okefa model channel response from -15 to +15 MHz, high range
.include ../lib/channel.inc
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.include ../lib/trim_search.inc

.control
* Q at -90 degrees gives the positive frequencies, at +90 degrees the negative ones
ac lin 300 50k 15meg
write selectivity_positive.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
alterparam q_phase = 90
reset
ac lin 300 50k 15meg
write selectivity_negative.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.endc
.end
