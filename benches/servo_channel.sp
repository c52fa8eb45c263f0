okefa whole channel in servo mode: search, hold, then the acceptance tones
.include lib/channel_servo.inc
.param static_on=0 static_code=0 static_replica=0 drive_ac=0 drive_mean=0 en_low=0 tune_rise=2.5u tune_fall=17.9u clk_stop=18.9u
.save v(vdd) v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(vreg) v(tune) v(strobe)
.save v(logic_coarse2) v(logic_coarse1) v(logic_coarse0)
.save v(logic_fine5) v(logic_fine4) v(logic_fine3) v(logic_fine2) v(logic_fine1) v(logic_fine0)

* The acceptance tones, equal at +2 and -2 MHz, rise over 0.5 us as tune falls: the SoC raises tune
* while the radio is idle, so the search runs on a quiet channel.
.param tone_amp=5u tone_start=17.9u tone_ramp=0.5e-6
bwanted_i iinn iinp i = {tone_amp}*min(1, max(0, (time - {tone_start})/{tone_ramp}))*cos(2*pi*{f_if}*time)
bwanted_q qinn qinp i = {tone_amp}*min(1, max(0, (time - {tone_start})/{tone_ramp}))*sin(2*pi*{f_if}*time)
bimage_i iinn iinp i = {tone_amp}*min(1, max(0, (time - {tone_start})/{tone_ramp}))*cos(2*pi*{f_if}*time)
bimage_q qinn qinp i = -{tone_amp}*min(1, max(0, (time - {tone_start})/{tone_ramp}))*sin(2*pi*{f_if}*time)

.control
* XSPICE sets trtol to 1 in a deck with A devices; the analog part runs at the default of the
* other benches, because the logic's edges are breakpoints anyway. Gear, because trapezoidal
* runs stopped with a timestep too small as the replica and the fine dac started at ss_cold.
set xtrtol=7
option method=gear
* enable at 1 us, search from 2.5 us for 15.25 us, hold and tones from 17.9 us, before a tenth
* window starts, the last 10 cycles of the tones taken from 21.45 us, as in the acceptance bench;
* clk stops 1 us after tune falls, as it may while tune is low
tran 2n 26.45u 0 8n
write servo.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)

let half = v(vdd)[0]/2
meas tran tune_up when v(tune)=$&half rise=1
meas tran search_done when v(strobe)=$&half fall=9
let search_time_us = (search_done - tune_up)*1e6
echo "search_time_us = $&search_time_us"
meas tran vreg_peak max v(vreg) from=$&tune_up to=26.4u
echo "vreg_peak_v = $&vreg_peak"
.include lib/held_code.inc
.endc
.end
