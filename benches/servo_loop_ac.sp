okefa servo loop: the replica's f0 at the code that the loop's transient found
.include lib/servo_loop.inc
.param static_on=1 static_code={servo_code} static_replica=1 drive_ac={0.63662*vdd} drive_mean=1 en_low={vdd}
.save v(replica_ip) v(replica_in) v(replica_qp) v(replica_qn)

.control
ac dec 200 200k 20meg
let replica_low = -1
let replica_high = -1
let hmag = abs(v(replica_ip) - v(replica_in) + j(v(replica_qp) - v(replica_qn)))
let hhalf = vecmax(hmag)/sqrt(2)
meas ac replica_low when hmag=$&hhalf rise=1
meas ac replica_high when hmag=$&hhalf fall=last
let replica_f0_mhz = (replica_low + replica_high)/2e6
echo "replica_f0_mhz = $&replica_f0_mhz"
.endc
.end
