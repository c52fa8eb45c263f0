okefa replica complex pole alone on an ideal vreg
.param vreg_level=1.147 enable_level={vdd} drive_level={vdd} tr_phase=100p fundamental={0.63662*vdd}

xreplica p0 p1 p2 p3 p4 p5 p6 p7 outip outin outqp outqn enable vreg vrep vdd 0 okefa_replica

vsupply vdd 0 {vdd}
vregulated vreg 0 {vreg_level}
venable enable 0 {enable_level}

* detector transconductor inputs
cdetector_ip outip 0 25f
cdetector_in outin 0 25f
cdetector_qp outqp 0 25f
cdetector_qn outqn 0 25f

* phases, p_k high while cos(2 pi 2e6 t - k pi/4) > 0, as ac sources at the square's fundamental
vp0 p0 0 dc {vdd/2} ac {fundamental} 0 pulse(0 {drive_level} 375n {tr_phase} {tr_phase} {250n-tr_phase} 500n)
vp1 p1 0 dc {vdd/2} ac {fundamental} -45 pulse(0 {drive_level} 437.5n {tr_phase} {tr_phase} {250n-tr_phase} 500n)
vp2 p2 0 dc {vdd/2} ac {fundamental} -90 pulse(0 {drive_level} 0n {tr_phase} {tr_phase} {250n-tr_phase} 500n)
vp3 p3 0 dc {vdd/2} ac {fundamental} -135 pulse(0 {drive_level} 62.5n {tr_phase} {tr_phase} {250n-tr_phase} 500n)
vp4 p4 0 dc {vdd/2} ac {fundamental} -180 pulse(0 {drive_level} 125n {tr_phase} {tr_phase} {250n-tr_phase} 500n)
vp5 p5 0 dc {vdd/2} ac {fundamental} -225 pulse(0 {drive_level} 187.5n {tr_phase} {tr_phase} {250n-tr_phase} 500n)
vp6 p6 0 dc {vdd/2} ac {fundamental} -270 pulse(0 {drive_level} 250n {tr_phase} {tr_phase} {250n-tr_phase} 500n)
vp7 p7 0 dc {vdd/2} ac {fundamental} -315 pulse(0 {drive_level} 312.5n {tr_phase} {tr_phase} {250n-tr_phase} 500n)

.save v(vreg) v(vrep) v(outip) v(outin) v(outqp) v(outqn) v(xreplica.drive_ip) v(xreplica.drive_in) v(xreplica.drive_qp) v(xreplica.drive_qn) v(xreplica.vtrip) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) i(vregulated) i(vsupply) i(vp0) i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6) i(vp7)

.control
foreach level 0.94 1.078 1.147 1.216 1.423
  alterparam vreg_level = $level
  reset

  * operating point
  op
  let trip = v(xreplica.vtrip)
  let input_cm = (v(xreplica.drive_ip) + v(xreplica.drive_in) + v(xreplica.drive_qp) + v(xreplica.drive_qn))/4
  let cm_error = (input_cm - trip)*1e3
  let out_cm = (v(outip) + v(outin) + v(outqp) + v(outqn))/4
  let out_cm_error = (out_cm - trip)*1e3
  let header_drop = (v(vreg) - v(vrep))*1e3
  echo "vreg_v = $level"
  echo "trip_v = $&trip"
  echo "input_cm_error_mv = $&cm_error"
  echo "output_cm_error_mv = $&out_cm_error"
  echo "header_drop_mv = $&header_drop"

  * response to a positive-frequency drive
  ac lin 1001 10k 8meg
  let h = (v(outip) - v(outin) + j(v(outqp) - v(outqn)))/(2*v(p0))
  let hmag = abs(h)
  let half = vecmax(hmag)/sqrt(2)
  let f_low = -1
  let f_high = -1
  meas ac f_low when hmag=half rise=1
  meas ac f_high when hmag=half fall=last
  let f0 = (f_low + f_high)/2e6
  let fc = (f_high - f_low)/2e6
  let drive = v(xreplica.drive_ip) - v(xreplica.drive_in) + j(v(xreplica.drive_qp) - v(xreplica.drive_qn))
  let drive_mag = abs(drive)*1e3/2
  let drive_phase = cph(drive/v(p0))*180/pi
  let out_mag = abs(v(outip) - v(outin))*1e3
  let out_phase = cph((v(outip) - v(outin))/v(p0))*180/pi
  meas ac drive_2m find drive_mag at=2meg
  meas ac drive_phase_2m find drive_phase at=2meg
  meas ac out_2m find out_mag at=2meg
  meas ac out_phase_2m find out_phase at=2meg
  echo "f0_mhz = $&f0"
  echo "fc_mhz = $&fc"
  echo "drive_mv = $&drive_2m"
  echo "drive_deg = $&drive_phase_2m"
  echo "out_mv = $&out_2m"
  echo "out_deg = $&out_phase_2m"
end

* square phases at three supplies, the fundamental taken over the last four periods
foreach level 0.94 1.147 1.423
  alterparam vreg_level = $level
  reset
  tran 1n 8u 0 2n
  let out_i = v(outip) - v(outin)
  let out_q = v(outqp) - v(outqn)
  let arg = 2*pi*2e6*time
  let out_i_cos = out_i*cos(arg)
  let out_i_sin = out_i*sin(arg)
  let out_q_cos = out_q*cos(arg)
  let out_q_sin = out_q*sin(arg)
  meas tran i_cos integ out_i_cos from=6u to=8u
  meas tran i_sin integ out_i_sin from=6u to=8u
  meas tran q_cos integ out_q_cos from=6u to=8u
  meas tran q_sin integ out_q_sin from=6u to=8u
  meas tran supply_reg avg i(vregulated) from=6u to=8u
  let phase_power = -(v(p0)*i(vp0) + v(p1)*i(vp1) + v(p2)*i(vp2) + v(p3)*i(vp3) + v(p4)*i(vp4) + v(p5)*i(vp5) + v(p6)*i(vp6) + v(p7)*i(vp7))
  meas tran phase_drive avg phase_power from=6u to=8u
  let out_i_mv = 2*sqrt(i_cos^2 + i_sin^2)/2e-6*1e3
  let out_i_deg = cph(i_cos - j(i_sin))*180/pi
  let out_q_deg = cph(q_cos - j(q_sin))*180/pi
  let quadrature_deg = out_i_deg - out_q_deg
  let supply_reg_ua = -supply_reg*1e6
  let drive_uw = phase_drive*1e6
  echo "vreg_v = $level"
  echo "square_out_mv = $&out_i_mv"
  echo "square_out_deg = $&out_i_deg"
  echo "square_quadrature_deg = $&quadrature_deg"
  echo "supply_ua = $&supply_reg_ua"
  echo "phase_drive_uw = $&drive_uw"
end

* enable low with the phases at 0 V, as in hold
alterparam vreg_level = 1.423
alterparam enable_level = 0
alterparam drive_level = 0
reset
tran 10n 4u
meas tran off_reg avg i(vregulated) from=2u to=4u
meas tran off_core avg i(vsupply) from=2u to=4u
let off_reg_na = -off_reg*1e9
let off_core_na = -off_core*1e9
echo "disabled_vreg_na = $&off_reg_na"
echo "disabled_vdd_na = $&off_core_na"
.endc
.end
