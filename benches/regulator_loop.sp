okefa regulator loop gain with the filter as its load, at every code
.include lib/channel.inc
iinject_vreg 0 vreg dc 0 ac 0

.control
* Tian's method through the series probe at the divider top and a current into vreg
alterparam ac_i = 0
alterparam ac_q = 0
foreach code 0 1 2 3 4 5 6 7
  alterparam trim_code = $code
  reset
  alter @v.xchan.xregulator.vprobe[acmag] = 1
  ac dec 40 1k 1g
  set voltage_run = "$curplot"
  alter @v.xchan.xregulator.vprobe[acmag] = 0
  alter @iinject_vreg[acmag] = 1
  ac dec 40 1k 1g
  let voltage_1 = {$voltage_run}.v(vreg)
  let current_1 = {$voltage_run}.i(v.xchan.xregulator.vprobe)
  let voltage_2 = v(vreg)
  let current_2 = i(v.xchan.xregulator.vprobe)
  let loop_gain = -1/(1 - 1/(2*(current_1*voltage_2 - voltage_1*current_2) + voltage_1 + current_2))
  .include lib/loop_margin.inc
  echo "phase_margin_deg = $&loop_margin"
  echo "crossover_code{$code}_mhz = $&loop_unity_mhz"
  alter @iinject_vreg[acmag] = 0
end

* offset loop, voltage injection at the probe, which drives only a gate
alter @v.xchan.xregulator.vprobe_offset[acmag] = 1
ac dec 40 1k 1g
let loop_gain = -v(xchan.xregulator.offset_sense)/v(xchan.xregulator.offset_return)
.include lib/loop_margin.inc
echo "offset_phase_margin_deg = $&loop_margin"
echo "offset_crossover_mhz = $&loop_unity_mhz"
.endc
.end
