okefa start-up from enable
.include lib/channel.inc
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(vreg) v(xchan.vcm)
.save v(xchan.tia_ip) v(xchan.tia_in) v(xchan.tia_qp) v(xchan.tia_qn)
.include lib/trim_search.inc

.control
* trimmed code in the high range, then code 7 in the low range, en rising at 1 us
alterparam en_low = 0
reset
foreach startup_case 1 2
  if $startup_case = 2
    alterparam trim_code = 7
    alterparam range_high = 0
    reset
  end
  tran 5n 12u 0 10n

  * filter output common mode against its mean over the last microsecond
  let cm_i = (v(ioutp) + v(ioutn))/2
  let cm_q = (v(qoutp) + v(qoutn))/2
  meas tran cm_i_final avg cm_i from=11u to=12u
  meas tran cm_q_final avg cm_q from=11u to=12u
  let error_i = abs(cm_i - cm_i_final)/cm_i_final
  let error_q = abs(cm_q - cm_q_final)/cm_q_final
  let settle_i = -1
  let settle_q = -1
  meas tran settle_i when error_i=0.01 cross=last
  meas tran settle_q when error_q=0.01 cross=last
  let cm_settle_i = (settle_i - 1u)*1e6
  let cm_settle_q = (settle_q - 1u)*1e6

  * final common modes against vcm, at the filter output and at each tia output
  meas tran vcm_final avg v(xchan.vcm) from=11u to=12u
  let tia_cm_i = (v(xchan.tia_ip) + v(xchan.tia_in))/2
  let tia_cm_q = (v(xchan.tia_qp) + v(xchan.tia_qn))/2
  meas tran tia_cm_i_final avg tia_cm_i from=11u to=12u
  meas tran tia_cm_q_final avg tia_cm_q from=11u to=12u
  let cm_error_i = abs(cm_i_final - vcm_final)*1e3
  let cm_error_q = abs(cm_q_final - vcm_final)*1e3
  let tia_error_i = abs(tia_cm_i_final - vcm_final)*1e3
  let tia_error_q = abs(tia_cm_q_final - vcm_final)*1e3
  meas tran vreg_peak max v(vreg)

  * lowest vreg and filter output common modes after enable, in mV
  meas tran vreg_low min v(vreg) from=1u to=12u
  meas tran cm_i_low min cm_i from=1u to=12u
  meas tran cm_q_low min cm_q from=1u to=12u
  let vreg_low_mv = vreg_low*1e3
  let cm_i_low_mv = cm_i_low*1e3
  let cm_q_low_mv = cm_q_low*1e3
  echo "output_cm_low_mv = $&cm_i_low_mv"
  echo "output_cm_low_mv = $&cm_q_low_mv"

  if $startup_case = 2
    echo "vreg_peak_code7_v = $&vreg_peak"
    echo "vreg_low_code7_mv = $&vreg_low_mv"
    echo "tia_cm_error_mv = $&tia_error_i"
    echo "tia_cm_error_mv = $&tia_error_q"
  else
    write startup.raw v(vreg) cm_i cm_q
    echo "cm_settle_us = $&cm_settle_i"
    echo "cm_settle_us = $&cm_settle_q"
    echo "vreg_peak_v = $&vreg_peak"
    echo "vreg_low_mv = $&vreg_low_mv"
    echo "cm_error_mv = $&cm_error_i"
    echo "cm_error_mv = $&cm_error_q"
    echo "tia_cm_error_mv = $&tia_error_i"
    echo "tia_cm_error_mv = $&tia_error_q"
  end
end
.endc
.end
