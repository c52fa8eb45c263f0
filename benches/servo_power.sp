okefa power in servo mode at the code the replica asks for
.include lib/channel.inc
.save v(vdd) v(vdd33) i(vsupply) i(vsupply33)
.save v(xchan.replica_ip) v(xchan.replica_in) v(xchan.replica_qp) v(xchan.replica_qn)
.include lib/servo_search.inc

* the reference pin decoupled on the board, as in the servo transients
creference vref 0 100p

.control
* searching: replica, detector and fine DAC on, the replica driven by its 2 MHz phases
alterparam fine_on = 1
alterparam replica_on = 1
alterparam drive_on = 1
* the detector's enable rises at 20 ns, as the logic raises it before a search, so that the
* comparator's set-reset stage starts cleared: started from the operating point it moved to its
* balance point at 2.73 us at tt and drew 51 uA more; cleared, the supply current over 0.5-1.5,
* 1-2, 2-3 and 3-4 us agrees to 0.01%
alterparam detector_clear = 1
reset
option method=gear
* Steps of at most 4 ns: the detector's steering pairs hand over at each phase edge, and steps of
* 20 ns that reached across an edge stopped 7 of 16 mismatch samples with a timestep too small.
* The runner (okefa/servo.py) runs a stopped transient again with other integration settings.
* Two periods of the phases after 0.5 us to settle are averaged.
tran 2n 1.5u 0 4n
let stop = time[length(time) - 1]
if stop < 1.49e-6
  echo "servo_power: the transient stopped at $&stop s"
  quit 1
end
meas tran current_vdd avg i(vsupply) from=0.5u to=1.5u
meas tran current_vdd33 avg i(vsupply33) from=0.5u to=1.5u
let supply = v(vdd)
let supply33 = v(vdd33)
let power_mw = -(current_vdd*supply[0] + current_vdd33*supply33[0])*1e3
echo "power_servo_mw = $&power_mw"

.endc
.end
