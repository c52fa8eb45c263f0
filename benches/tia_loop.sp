okefa tia differential and common-mode loop gains in place, both ranges
.include lib/channel.inc
.include lib/trim_search.inc

.control
* Tian's method through the series and shunt probes at each tia output
alterparam ac_i = 0
alterparam ac_q = 0
foreach range_level 1 0
  alterparam range_high = $range_level
  reset
  foreach branch 1 2
    if $branch = 1
      set tia = xtia_i
      set port_p = tia_ip
      set port_n = tia_in
    else
      set tia = xtia_q
      set port_p = tia_qp
      set port_n = tia_qn
    end

    * differential loop
    alter @v.xchan.{$tia}.vprobe_p[acmag] = 0.5
    alter @v.xchan.{$tia}.vprobe_n[acmag] = 0.5
    alter @v.xchan.{$tia}.vprobe_n[acphase] = 180
    ac dec 40 10k 3g
    set voltage_run = "$curplot"
    let ratio = -(v(xchan.{$tia}.amp_p) - v(xchan.{$tia}.amp_n))/(v(xchan.{$port_p}) - v(xchan.{$port_n}))
    alter @v.xchan.{$tia}.vprobe_p[acmag] = 0
    alter @v.xchan.{$tia}.vprobe_n[acmag] = 0
    alter @i.xchan.{$tia}.iprobe_p[acmag] = 1
    alter @i.xchan.{$tia}.iprobe_n[acmag] = 1
    alter @i.xchan.{$tia}.iprobe_n[acphase] = 180
    ac dec 40 10k 3g
    let probe = (i(v.xchan.{$tia}.vprobe_p) - i(v.xchan.{$tia}.vprobe_n))/2
    let current_ratio = -probe/(probe + 1)
    let voltage_ratio = {$voltage_run}.ratio
    let loop_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
    .include lib/loop_margin.inc
    if $range_level = 1
      echo "phase_margin_high_deg = $&loop_margin"
      echo "unity_high_mhz = $&loop_unity_mhz"
    else
      echo "phase_margin_low_deg = $&loop_margin"
      echo "unity_low_mhz = $&loop_unity_mhz"
    end
    alter @i.xchan.{$tia}.iprobe_p[acmag] = 0
    alter @i.xchan.{$tia}.iprobe_n[acmag] = 0
    alter @i.xchan.{$tia}.iprobe_n[acphase] = 0
    alter @v.xchan.{$tia}.vprobe_n[acphase] = 0

    * common-mode loop
    alter @v.xchan.{$tia}.vprobe_p[acmag] = 1
    alter @v.xchan.{$tia}.vprobe_n[acmag] = 1
    ac dec 40 10k 3g
    set voltage_run = "$curplot"
    let ratio = -(v(xchan.{$tia}.amp_p) + v(xchan.{$tia}.amp_n))/(v(xchan.{$port_p}) + v(xchan.{$port_n}))
    alter @v.xchan.{$tia}.vprobe_p[acmag] = 0
    alter @v.xchan.{$tia}.vprobe_n[acmag] = 0
    alter @i.xchan.{$tia}.iprobe_p[acmag] = 1
    alter @i.xchan.{$tia}.iprobe_n[acmag] = 1
    ac dec 40 10k 3g
    let probe = i(v.xchan.{$tia}.vprobe_p) + i(v.xchan.{$tia}.vprobe_n)
    let current_ratio = -probe/(probe + 2)
    let voltage_ratio = {$voltage_run}.ratio
    let loop_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
    .include lib/loop_margin.inc
    echo "cm_phase_margin_deg = $&loop_margin"
    alter @i.xchan.{$tia}.iprobe_p[acmag] = 0
    alter @i.xchan.{$tia}.iprobe_n[acmag] = 0
  end
end
.endc
.end
