okefa channel centre against the replica's f0 at every coarse code
.include lib/channel.inc

* replica and detector on, the phases as their fundamentals about the square's mean
.param replica_on=1 drive_ac={0.63662*vdd} drive_mean=1

.save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(xchan.replica_ip) v(xchan.replica_in) v(xchan.replica_qp) v(xchan.replica_qn)

.control
* The channel's input is set to 1 uA, so that what it puts on vreg reaches the replica's outputs
* far below the replica's own response in one sweep. At 1 A the replica's f0 in the mismatch samples
* at tt moved by up to 20 percent.
alterparam ac_i = 1e-6
alterparam ac_q = 1e-6
reset

* channel and replica from one sweep at each code, the code set on the trim sources with alter,
* which needs no reset; the operating points go straight to gmin stepping, as in the trim search
option noopiter
let pin_high = @vsupply[dc]
foreach code 0 1 2 3 4 5 6 7
  let pin = pin_high*floor($code/4)
  alter vtrim2 dc = $&pin
  let pin = pin_high*(floor($code/2) - 2*floor($code/4))
  alter vtrim1 dc = $&pin
  let pin = pin_high*($code - 2*floor($code/2))
  alter vtrim0 dc = $&pin
  ac lin 801 10k 8meg

  let channel_low = -1
  let channel_high = -1
  let channel_zmag = abs(v(ioutp) - v(ioutn) + j(v(qoutp) - v(qoutn)))
  let channel_half = vecmax(channel_zmag)/sqrt(2)
  meas ac channel_low when channel_zmag=$&channel_half rise=1
  meas ac channel_high when channel_zmag=$&channel_half fall=last

  let replica_low = -1
  let replica_high = -1
  let replica_hmag = abs(v(xchan.replica_ip) - v(xchan.replica_in) + j(v(xchan.replica_qp) - v(xchan.replica_qn)))
  let replica_half = vecmax(replica_hmag)/sqrt(2)
  meas ac replica_low when replica_hmag=$&replica_half rise=1
  meas ac replica_high when replica_hmag=$&replica_half fall=last

  let channel_centre_mhz = (channel_low + channel_high)/2e6
  let replica_f0_mhz = (replica_low + replica_high)/2e6
  let tracking_error_pct = 100*(channel_centre_mhz/replica_f0_mhz - 1)
  echo "code $code"
  echo "channel_centre_mhz = $&channel_centre_mhz"
  echo "replica_f0_mhz = $&replica_f0_mhz"
  echo "tracking_error_pct = $&tracking_error_pct"
end

* centre drift at code 3, 5 K either side of the corner's temperature
* option temp holds until the next reset. A lone sg13_lv_nmos and rppd were checked to follow it.
alterparam trim_code = 3
reset
let temp_cold = $temp - 5
let temp_warm = $temp + 5
set temp_cold = "$&temp_cold"
set temp_warm = "$&temp_warm"

option temp = $temp_cold
ac lin 801 10k 8meg
let drift_low = -1
let drift_high = -1
let drift_zmag = abs(v(ioutp) - v(ioutn) + j(v(qoutp) - v(qoutn)))
let drift_half = vecmax(drift_zmag)/sqrt(2)
meas ac drift_low when drift_zmag=$&drift_half rise=1
meas ac drift_high when drift_zmag=$&drift_half fall=last
let centre_cold = (drift_low + drift_high)/2
set centre_cold = "$&centre_cold"

option temp = $temp_warm
ac lin 801 10k 8meg
let drift_low = -1
let drift_high = -1
let drift_zmag = abs(v(ioutp) - v(ioutn) + j(v(qoutp) - v(qoutn)))
let drift_half = vecmax(drift_zmag)/sqrt(2)
meas ac drift_low when drift_zmag=$&drift_half rise=1
meas ac drift_high when drift_zmag=$&drift_half fall=last
let centre_warm = (drift_low + drift_high)/2

let centre_drift_pct_per_k = 100*(centre_warm/$centre_cold - 1)/10
echo "temperatures $temp_cold and $temp_warm"
echo "centre_drift_pct_per_k = $&centre_drift_pct_per_k"
.endc
.end
