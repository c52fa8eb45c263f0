okefa power-up from 0 V supplies at code 7, en held low until both supplies have settled
.include lib/channel.inc
.save v(vreg)

.control
* code 7 on the trim pins, and the logic's trim-mode outputs (fine code 0, replica and DAC off)
alterparam trim_code = 7
alterparam fine_code = 0
reset

* supplies from 0 V with no initial condition
* vref, ibias and the pins that the core domain drives high rise with vdd
let rise = 10u
let vdd_level = @vsupply[dc]
let vdd33_level = @vsupply33[dc]
let vref_level = @vreference[dc]
let ibias_level = @ibias_bench[dc]

* vdd first, vdd33 first and both together, en rising 1 us after the later supply has settled
set order_names = ( vdd_first vdd33_first together )
foreach order 1 2 3
  let vdd_start = 1u
  let vdd33_start = 1u
  if $order = 1
    let vdd33_start = 1u + rise
  end
  if $order = 2
    let vdd_start = 1u + rise
  end
  let vdd_end = vdd_start + rise
  let vdd33_end = vdd33_start + rise
  let en_time = vdd_end
  if vdd33_end > vdd_end
    let en_time = vdd33_end
  end
  let en_time = en_time + 1u
  let stop = en_time + 4u

  alter @vsupply[pwl] = [ 0 0 $&vdd_start 0 $&vdd_end $&vdd_level ]
  alter @vsupply33[pwl] = [ 0 0 $&vdd33_start 0 $&vdd33_end $&vdd33_level ]
  alter @vreference[pwl] = [ 0 0 $&vdd_start 0 $&vdd_end $&vref_level ]
  alter @ibias_bench[pwl] = [ 0 0 $&vdd_start 0 $&vdd_end $&ibias_level ]
  foreach pin vrange vtrim0 vtrim1 vtrim2 vdump
    alter $pin pwl = [ 0 0 $&vdd_start 0 $&vdd_end $&vdd_level ]
  end
  alter @ven[pulse] = [ 0 $&vdd_level $&en_time 10n 10n 1 2 ]
  tran 5n $&stop 0 10n

  meas tran vreg_start find v(vreg) at=0
  meas tran vreg_en_low max v(vreg) from=0 to=$&en_time
  meas tran vreg_at_en find v(vreg) at=$&en_time
  meas tran vreg_peak max v(vreg)
  meas tran vreg_low min v(vreg)
  let settle_from = stop - 1u
  meas tran vreg_final avg v(vreg) from=$&settle_from to=$&stop
  let vreg_low_mv = vreg_low*1e3
  echo "supply order $order_names[$order], rise $&rise s, en at $&en_time s"
  echo "vreg_start_v = $&vreg_start"
  echo "vreg_en_low_v = $&vreg_en_low"
  echo "vreg_at_en_v = $&vreg_at_en"
  echo "vreg_final_v = $&vreg_final"
  echo "vreg_peak_v = $&vreg_peak"
  echo "vreg_low_mv = $&vreg_low_mv"
end
.endc
.end
