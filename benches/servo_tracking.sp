okefa channel centre against the replica's f0 at every coarse code
.include lib/channel.inc

* replica on the channel's vreg, enabled
.param phase_fundamental={0.63662*vdd}
xreplica p0 p1 p2 p3 p4 p5 p6 p7 outip outin outqp outqn replica_enable vreg vrep vdd 0 okefa_replica
vreplica_enable replica_enable_drive 0 {vdd}
rreplica_enable replica_enable_drive replica_enable 1k

* phases as their fundamentals about the square's mean, p_k lagging p0 by k times 45 degrees
vp0 p0_drive 0 dc {vdd/2} ac {phase_fundamental} 0
vp1 p1_drive 0 dc {vdd/2} ac {phase_fundamental} -45
vp2 p2_drive 0 dc {vdd/2} ac {phase_fundamental} -90
vp3 p3_drive 0 dc {vdd/2} ac {phase_fundamental} -135
vp4 p4_drive 0 dc {vdd/2} ac {phase_fundamental} -180
vp5 p5_drive 0 dc {vdd/2} ac {phase_fundamental} -225
vp6 p6_drive 0 dc {vdd/2} ac {phase_fundamental} -270
vp7 p7_drive 0 dc {vdd/2} ac {phase_fundamental} -315
rp0 p0_drive p0 500
rp1 p1_drive p1 500
rp2 p2_drive p2 500
rp3 p3_drive p3 500
rp4 p4_drive p4 500
rp5 p5_drive p5 500
rp6 p6_drive p6 500
rp7 p7_drive p7 500

* detector transconductor inputs
cdetector_ip outip 0 25f
cdetector_in outin 0 25f
cdetector_qp outqp 0 25f
cdetector_qn outqn 0 25f

.save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(outip) v(outin) v(outqp) v(outqn)

.control
* The channel's input is set to 1 uA, so that what it puts on vreg reaches the replica's outputs
* far below the replica's own response in one sweep. At 1 A the replica's f0 in the mismatch samples
* at tt moved by up to 20 percent.
alterparam ac_i = 1e-6
alterparam ac_q = 1e-6

* channel and replica from one sweep at each code
foreach code 0 1 2 3 4 5 6 7
  alterparam trim_code = $code
  reset
  ac lin 801 10k 8meg

  let channel_low = -1
  let channel_high = -1
  let channel_zmag = abs(v(ioutp) - v(ioutn) + j(v(qoutp) - v(qoutn)))
  let channel_half = vecmax(channel_zmag)/sqrt(2)
  meas ac channel_low when channel_zmag=$&channel_half rise=1
  meas ac channel_high when channel_zmag=$&channel_half fall=last

  let replica_low = -1
  let replica_high = -1
  let replica_hmag = abs(v(outip) - v(outin) + j(v(outqp) - v(outqn)))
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
