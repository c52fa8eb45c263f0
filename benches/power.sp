okefa idle power at the trimmed code
.include lib/channel.inc
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(vdd) v(vdd33) i(vsupply) i(vsupply33)
.include lib/trim_search.inc

.control
* idle current from a transient, never from an operating point
tran 10n 4u 0 20n
meas tran current_vdd avg i(vsupply) from=2u to=4u
meas tran current_vdd33 avg i(vsupply33) from=2u to=4u
let supply = v(vdd)
let supply33 = v(vdd33)
let power = -(current_vdd*supply[0] + current_vdd33*supply33[0])
let power_mw = power*1e3
echo "power_mw = $&power_mw"
.endc
.end
