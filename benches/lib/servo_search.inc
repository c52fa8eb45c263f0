* search of the 9-bit code on the replica's f0 in ac, as the loop's decisions would run it
.control
* the channel's own ac input is kept small, because what it puts on vreg reaches the replica's outputs
alterparam ac_i = 1e-6
alterparam ac_q = 1e-6
alterparam fine_on = 1
alterparam replica_on = 1
alterparam drive_ac = 0.76
alterparam drive_mean = 1
reset
* each code is set on the static code sources with alter, which needs no reset, so that one step
* costs an operating point and a sweep; the operating points go straight to gmin stepping, as in
* the trim search, until the reset after the search
option noopiter
let servo_high_level = @vsupply[dc]
let servo_code = 256
let servo_steps = vector(9)
let servo_steps[0] = 128
let servo_steps[1] = 64
let servo_steps[2] = 32
let servo_steps[3] = 16
let servo_steps[4] = 8
let servo_steps[5] = 4
let servo_steps[6] = 2
let servo_steps[7] = 1
let servo_steps[8] = 1
let servo_index = 0
while servo_index < 9
  let servo_rest = servo_code
  let servo_pin = servo_high_level*floor(servo_rest/256)
  let servo_rest = servo_rest - 256*floor(servo_rest/256)
  alter vtrim2 dc = $&servo_pin
  let servo_pin = servo_high_level*floor(servo_rest/128)
  let servo_rest = servo_rest - 128*floor(servo_rest/128)
  alter vtrim1 dc = $&servo_pin
  let servo_pin = servo_high_level*floor(servo_rest/64)
  let servo_rest = servo_rest - 64*floor(servo_rest/64)
  alter vtrim0 dc = $&servo_pin
  let servo_pin = servo_high_level*floor(servo_rest/32)
  let servo_rest = servo_rest - 32*floor(servo_rest/32)
  alter vfine5 dc = $&servo_pin
  let servo_pin = servo_high_level*floor(servo_rest/16)
  let servo_rest = servo_rest - 16*floor(servo_rest/16)
  alter vfine4 dc = $&servo_pin
  let servo_pin = servo_high_level*floor(servo_rest/8)
  let servo_rest = servo_rest - 8*floor(servo_rest/8)
  alter vfine3 dc = $&servo_pin
  let servo_pin = servo_high_level*floor(servo_rest/4)
  let servo_rest = servo_rest - 4*floor(servo_rest/4)
  alter vfine2 dc = $&servo_pin
  let servo_pin = servo_high_level*floor(servo_rest/2)
  let servo_rest = servo_rest - 2*floor(servo_rest/2)
  alter vfine1 dc = $&servo_pin
  let servo_pin = servo_high_level*servo_rest
  alter vfine0 dc = $&servo_pin
  ac dec 100 200k 8meg

  let servo_low = -1
  let servo_high = -1
  let servo_hmag = abs(v(xchan.replica_ip) - v(xchan.replica_in) + j(v(xchan.replica_qp) - v(xchan.replica_qn)))
  let servo_hhalf = vecmax(servo_hmag)/sqrt(2)
  meas ac servo_low when servo_hmag=$&servo_hhalf rise=1
  meas ac servo_high when servo_hmag=$&servo_hhalf fall=last
  if servo_low <= 0 | servo_high <= servo_low
    echo "servo_search: no replica f0 at code $&servo_code"
    quit 1
  end
  let servo_f0 = (servo_low + servo_high)/2

  * a slow replica raises the code
  if servo_f0 < 2e6
    let servo_code = servo_code + servo_steps[servo_index]
  else
    let servo_code = servo_code - servo_steps[servo_index]
  end
  if servo_code > 511
    let servo_code = 511
  end
  if servo_code < 0
    let servo_code = 0
  end
  echo "servo_search code $&servo_code after f0 $&servo_f0"
  let servo_index = servo_index + 1
end
let servo_coarse = floor(servo_code/64)
let servo_fine = servo_code - 64*servo_coarse
alterparam trim_code = $&servo_coarse
alterparam fine_code = $&servo_fine
alterparam drive_ac = 0
alterparam drive_mean = 0
alterparam ac_i = 1
alterparam ac_q = 1
reset
echo "servo_code = $&servo_code"
.endc
