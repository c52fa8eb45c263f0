okefa servo loop: search, tracking and hold of the replica, detector, fine DAC and regulator
.include lib/servo_loop.inc
.param static_on=0 static_code=0 static_replica=0 drive_ac=0 drive_mean=0 en_low=0 tune_rise=2.5u tune_fall=17.9u
.save v(vdd) v(vreg) v(tune) v(strobe) v(p0) v(p2)
.save v(logic_coarse2) v(logic_coarse1) v(logic_coarse0)
.save v(logic_fine5) v(logic_fine4) v(logic_fine3) v(logic_fine2) v(logic_fine1) v(logic_fine0)

.control
* XSPICE sets trtol to 1 in a deck with A devices; the analog part runs at the default of the
* other benches, because the logic's edges are breakpoints anyway. Gear, because trapezoidal
* runs stopped with a timestep too small as the replica and the fine dac started at ss_cold.
set xtrtol=7
option method=gear

* enable at 1 us, search from 2.5 us for 15.25 us, hold from 17.9 us, before a tenth window starts
tran 10n 18.9u 0 10n
let half = v(vdd)[0]/2
meas tran tune_up when v(tune)=$&half rise=1
meas tran search_done when v(strobe)=$&half fall=9
let search_time_us = (search_done - tune_up)*1e6
echo "search_time_us = $&search_time_us"
meas tran vreg_peak max v(vreg) from=$&tune_up to=18.9u
echo "vreg_peak_v = $&vreg_peak"
meas tran vreg_held avg v(vreg) from=18.4u to=18.9u
meas tran p0_edge when v(p0)=$&half rise=30
meas tran p2_edge when v(p2)=$&half rise=30
let phase_skew_ns = (p2_edge - p0_edge)*1e9 - 125
echo "phase_skew_ns = $&phase_skew_ns"
echo "vreg_held_v = $&vreg_held"
.include lib/held_code.inc
.endc
.end
