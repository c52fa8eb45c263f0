okefa_tia alone with the mixer source and the filter input load
.include ../circuits/okefa_tia.spice

* supplies and fixtures
* vcm follows the filter replica in the channel: 0.54 V at typical, 0.56 V at ss_cold, 0.50 V at ff_hot
* The replica moves with process and temperature, not with vdd, so a crossing run sets
* vcm_level itself (0.42 V for ff at -40 C, 0.64 V for ss at 85 C).
.param corner_step = {(vdd - 1.2) / 0.12}
.param vcm_level = {0.54 - 0.03 * corner_step - 0.01 * corner_step * corner_step}
vdd vdd 0 {vdd}
vdd33 vdd33 0 {vdd33}
vss vss 0 0
vrange range 0 {vdd}
vcm vcm 0 dc {vcm_level} pwl(0 0 1u {vcm_level})
iib ib 0 dc 10u pwl(0 0 1u 10u)
xtia inp inn outp outn vcm range ib vdd vdd33 vss okefa_tia

* mixer model
rmix_p inp mix 2k noisy=0
rmix_n inn mix 2k noisy=0
cmix_p inp 0 1p
cmix_n inn 0 1p
iin inn inp dc 0 ac 0 sin(0 0 2meg 3u)

* filter input load, one input cell of 0.25 pF and the wire
cload_p outp 0 0.29p
cload_n outn 0 0.29p


* the start-up transient begins latched: outputs and inputs low, first stage high
.ic v(outp)=0 v(outn)=0 v(inp)=0 v(inn)=0 v(xtia.first_p)={vdd} v(xtia.first_n)={vdd}

.control
save outp outn vcm vdd vdd33 xtia.low_gate xtia.first_p xtia.sink_gate_p xtia.float_pbias xtia.tail xtia.cmfb_tail xtia.load_gate xtia.amp_p xtia.amp_n v.xtia.vprobe_p#branch v.xtia.vprobe_n#branch vdd#branch onoise_spectrum
op
let pair_vds = v(xtia.first_p) - v(xtia.tail)
let pair_margin = (pair_vds - @n.xtia.xpair_p.nsg13_lv_nmos[vdss]) * 1000
echo "pair_vds_margin_mv = $&pair_margin"

* the rest of the headroom, outputs 100 mV off vcm for the low-range swing
let tail_margin = (v(xtia.tail) - @n.xtia.xtail.nsg13_lv_nmos[vdss]) * 1000
let cmfb_tail_margin = (v(xtia.cmfb_tail) - @n.xtia.xcmfb_tail.nsg13_lv_nmos[vdss]) * 1000
let sense_margin = (v(xtia.load_gate) - v(xtia.cmfb_tail) - @n.xtia.xcmfb_sense.nsg13_lv_nmos[vdss]) * 1000
let out_pmos_margin = (v(vdd) - v(outp) - 0.1 - @n.xtia.xout_pmos_p.nsg13_lv_pmos[vdss]) * 1000
let out_nmos_margin = (v(outp) - 0.1 - @n.xtia.xout_nmos_p.nsg13_lv_nmos[vdss]) * 1000
echo "tail_vds_margin_mv = $&tail_margin"
echo "cmfb_tail_vds_margin_mv = $&cmfb_tail_margin"
echo "cmfb_sense_vds_margin_mv = $&sense_margin"
echo "out_pmos_vds_margin_mv = $&out_pmos_margin"
echo "out_nmos_vds_margin_mv = $&out_nmos_margin"

* class-ab control, the floating pair between the output gates and the sink under its pmos stack
let float_margin = (v(xtia.first_p) - v(xtia.sink_gate_p) - @n.xtia.xfloat_nmos_p.nsg13_lv_nmos[vdss]) * 1000
let stack_margin = (v(xtia.float_pbias) - @n.xtia.xstack_sink.nsg13_lv_nmos[vdss]) * 1000
let quiescent = @n.xtia.xout_pmos_p.nsg13_lv_pmos[ids] * 1e6
echo "float_vds_margin_mv = $&float_margin"
echo "stack_sink_vds_margin_mv = $&stack_margin"
echo "output_quiescent_ua = $&quiescent"
let vdd_now = v(vdd)
set vdd_level = "$&vdd_now"

* low-range switch gate from the level shifter, off in the high range and at vdd33 in the low
let gate_high_range = v(xtia.low_gate)
echo "switch_gate_high_range_v = $&gate_high_range"
destroy all
alter @vrange[dc] = 0
op
let gate_low_range = v(vdd33) - v(xtia.low_gate)
echo "switch_gate_low_range_drop_v = $&gate_low_range"
destroy all

foreach level 1 0
  alter @vrange[dc] = $level * $vdd_level
  if $level = 1
    set tag = high
  else
    set tag = low
  end

  * transimpedance
  alter @iin[acmag] = 1
  ac lin 1 2meg 2meg
  let z_db = db(v(outp) - v(outn))
  set z_db_now = "$&z_db"
  set z_$tag = "$&z_db"

  * output noise over the transimpedance of the same run
  noise v(outp, outn) iin lin 1 2meg 2meg
  let noise_out = onoise_spectrum * 1e9
  let noise_in = onoise_spectrum / 10^($z_db_now / 20) * 1e12
  set noise_out_$tag = "$&noise_out"
  set noise_in_$tag = "$&noise_in"
  alter @iin[acmag] = 0
  destroy all

  * differential loop, voltage then current injection
  alter @v.xtia.vprobe_p[acmag] = 0.5
  alter @v.xtia.vprobe_n[acmag] = 0.5
  alter @v.xtia.vprobe_n[acphase] = 180
  ac dec 40 10k 3g
  let voltage_ratio = -(v(xtia.amp_p) - v(xtia.amp_n)) / (v(outp) - v(outn))
  alter @v.xtia.vprobe_p[acmag] = 0
  alter @v.xtia.vprobe_n[acmag] = 0
  alter @i.xtia.iprobe_p[acmag] = 1
  alter @i.xtia.iprobe_n[acmag] = 1
  alter @i.xtia.iprobe_n[acphase] = 180
  ac dec 40 10k 3g
  let probe_current = (v.xtia.vprobe_p#branch - v.xtia.vprobe_n#branch) / 2
  let current_ratio = -probe_current / (probe_current + 1)
  let tv = ac1.voltage_ratio
  let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
  let loop_mag = vm(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac loop_unity_hz when loop_mag = 1 fall = 1
  meas ac loop_phase_deg find loop_phase at = loop_unity_hz
  let margin = 180 + loop_phase_deg
  let unity_mhz = loop_unity_hz / 1e6
  let dc_db = db(loop_mag[0])
  set dm_margin_$tag = "$&margin"
  set dm_unity_$tag = "$&unity_mhz"
  set dm_dc_$tag = "$&dc_db"
  alter @i.xtia.iprobe_p[acmag] = 0
  alter @i.xtia.iprobe_n[acmag] = 0
  alter @i.xtia.iprobe_n[acphase] = 0
  alter @v.xtia.vprobe_n[acphase] = 0
  destroy all

  * common-mode loop
  alter @v.xtia.vprobe_p[acmag] = 1
  alter @v.xtia.vprobe_n[acmag] = 1
  ac dec 40 10k 3g
  let voltage_ratio = -(v(xtia.amp_p) + v(xtia.amp_n)) / (v(outp) + v(outn))
  alter @v.xtia.vprobe_p[acmag] = 0
  alter @v.xtia.vprobe_n[acmag] = 0
  alter @i.xtia.iprobe_p[acmag] = 1
  alter @i.xtia.iprobe_n[acmag] = 1
  ac dec 40 10k 3g
  let probe_current = v.xtia.vprobe_p#branch + v.xtia.vprobe_n#branch
  let current_ratio = -probe_current / (probe_current + 2)
  let tv = ac1.voltage_ratio
  let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
  let loop_mag = vm(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac loop_unity_hz when loop_mag = 1 fall = 1
  meas ac loop_phase_deg find loop_phase at = loop_unity_hz
  let margin = 180 + loop_phase_deg
  let unity_mhz = loop_unity_hz / 1e6
  let dc_db = db(loop_mag[0])
  set cm_margin_$tag = "$&margin"
  set cm_unity_$tag = "$&unity_mhz"
  set cm_dc_$tag = "$&dc_db"
  alter @i.xtia.iprobe_p[acmag] = 0
  alter @i.xtia.iprobe_n[acmag] = 0
  destroy all

  * start-up with the bias and vcm ramping from zero
  tran 5n 5u
  meas tran supply_a avg vdd#branch from = 4u to = 5u
  let output_cm_wave = (v(outp) + v(outn)) / 2
  meas tran output_cm_v avg output_cm_wave from = 4.5u to = 5u
  meas tran vcm_v avg v(vcm) from = 4.5u to = 5u
  let cm_error = (output_cm_v - vcm_v) * 1000
  let supply = -supply_a * 1e6
  set cm_error_$tag = "$&cm_error"
  set supply_$tag = "$&supply"
  destroy all
end

* large signal in the low range, the sine starting once the start-up has settled
* Both runs measure the same four whole cycles, so the loss compares like with like.
alter @vrange[dc] = 0
foreach peak 25u 250u
  alter @iin[sin] = [ 0 $peak 2meg 3u ]
  tran 2n 6u
  let out_diff = v(outp) - v(outn)
  let phase = 2 * pi * 2e6 * time
  let first_sine = out_diff * sin(phase)
  let first_cosine = out_diff * cos(phase)
  let third_sine = out_diff * sin(3 * phase)
  let third_cosine = out_diff * cos(3 * phase)
  meas tran first_s integ first_sine from = 4u to = 6u
  meas tran first_c integ first_cosine from = 4u to = 6u
  meas tran third_s integ third_sine from = 4u to = 6u
  meas tran third_c integ third_cosine from = 4u to = 6u
  let gain = sqrt(first_s^2 + first_c^2) / 1u / $peak
  let third_dbc = db(sqrt(third_s^2 + third_c^2) / sqrt(first_s^2 + first_c^2))
  meas tran source_p max v.xtia.vprobe_p#branch from = 4u to = 6u
  meas tran sink_p min v.xtia.vprobe_p#branch from = 4u to = 6u
  meas tran source_n max v.xtia.vprobe_n#branch from = 4u to = 6u
  meas tran sink_n min v.xtia.vprobe_n#branch from = 4u to = 6u
  let source_p_ua = source_p * 1e6
  let sink_p_ua = -sink_p * 1e6
  let source_n_ua = source_n * 1e6
  let sink_n_ua = -sink_n * 1e6
  set gain_$peak = "$&gain"
  set third_$peak = "$&third_dbc"
  set source_p_$peak = "$&source_p_ua"
  set sink_p_$peak = "$&sink_p_ua"
  set source_n_$peak = "$&source_n_ua"
  set sink_n_$peak = "$&sink_n_ua"
  destroy all
end
let loss = 20 * log10($gain_25u / $gain_250u)

let step = $z_high - $z_low
echo "transimpedance_high_dbohm = $z_high"
echo "transimpedance_low_dbohm = $z_low"
echo "range_step_db = $&step"
echo "noise_out_high_nv = $noise_out_high"
echo "noise_out_low_nv = $noise_out_low"
echo "noise_in_high_pa = $noise_in_high"
echo "noise_in_low_pa = $noise_in_low"
echo "dm_phase_margin_high_deg = $dm_margin_high"
echo "dm_phase_margin_low_deg = $dm_margin_low"
echo "dm_unity_high_mhz = $dm_unity_high"
echo "dm_unity_low_mhz = $dm_unity_low"
echo "dm_loop_dc_high_db = $dm_dc_high"
echo "dm_loop_dc_low_db = $dm_dc_low"
echo "cm_phase_margin_high_deg = $cm_margin_high"
echo "cm_phase_margin_low_deg = $cm_margin_low"
echo "cm_unity_high_mhz = $cm_unity_high"
echo "cm_unity_low_mhz = $cm_unity_low"
echo "cm_loop_dc_high_db = $cm_dc_high"
echo "cm_loop_dc_low_db = $cm_dc_low"
echo "startup_cm_error_high_mv = $cm_error_high"
echo "startup_cm_error_low_mv = $cm_error_low"
echo "supply_ua = $supply_high"
echo "low_range_loss_db = $&loss"
echo "low_range_third_dbc = $third_250u"
echo "low_range_source_p_ua = $source_p_250u"
echo "low_range_sink_p_ua = $sink_p_250u"
echo "low_range_source_n_ua = $source_n_250u"
echo "low_range_sink_n_ua = $sink_n_250u"
.endc
.end
