okefa power in servo mode at the code the replica asks for
.include lib/channel.inc
.save v(vdd) v(vdd33) i(vsupply) i(vsupply33)
.save v(xchan.replica_ip) v(xchan.replica_in) v(xchan.replica_qp) v(xchan.replica_qn)
.include lib/servo_search.inc

.control
* searching: replica, detector and fine DAC on, the replica driven by its 2 MHz phases
alterparam fine_on = 1
alterparam replica_on = 1
alterparam drive_on = 1
reset
tran 10n 4u 0 20n
meas tran current_vdd avg i(vsupply) from=2u to=4u
meas tran current_vdd33 avg i(vsupply33) from=2u to=4u
let supply = v(vdd)
let supply33 = v(vdd33)
let power_mw = -(current_vdd*supply[0] + current_vdd33*supply33[0])*1e3
echo "power_servo_mw = $&power_mw"

.endc
.end
