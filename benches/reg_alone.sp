okefa regulator loop gain and start-up

.param code0=0 code1=0 code2=0 rload=1k

* supplies and reference
vdd vdd 0 {vdd}
vdd33 vdd33 0 {vdd33}
vref vref 0 1.1
ibias vdd ibias 10u
ven en_source 0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
ren en_source en 1k

* trim pins
vtrim0 trim0_source 0 {code0*vdd}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {code1*vdd}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {code2*vdd}
rtrim2 trim2_source trim2 1k

* blocks
xbias ibias en ib_tia_i ib_tia_q ib_reg ib_tune vdd 0 okefa_bias
vtia_i ib_tia_i 0 0.6
vtia_q ib_tia_q 0 0.6
vtune_bias ib_tune 0 {vdd33 - 1}
xreg vref trim2 trim1 trim0 ib_reg vreg vdd vdd33 0 tap okefa_regulator

* filter load model and loop injection
rfilter vreg 0 {rload}
cfilter vreg 0 50p
iinject 0 vreg dc 0 ac 0

.control
save vreg v.xreg.vprobe#branch

* loop gain by Tian's method at every code and load
foreach load 1857 1k 650
  alterparam rload = $load
  foreach code 0 1 2 3 4 5 6 7
    let bit2 = floor($code/4)
    let bit1 = floor($code/2) - 2*bit2
    let bit0 = $code - 2*floor($code/2)
    alterparam code2 = $&bit2
    alterparam code1 = $&bit1
    alterparam code0 = $&bit0
    reset
    alter @v.xreg.vprobe[acmag]=1
    alter @iinject[acmag]=0
    ac dec 40 1k 1g
    set voltage_run = "$curplot"
    alter @v.xreg.vprobe[acmag]=0
    alter @iinject[acmag]=1
    ac dec 40 1k 1g
    let va1 = {$voltage_run}.v(vreg)
    let ia1 = {$voltage_run}.i(v.xreg.vprobe)
    let va2 = v(vreg)
    let ia2 = i(v.xreg.vprobe)
    * tian's formula, voltage run 1 and current run 2
    let loop = -1/(1 - 1/(2*(ia1*va2 - va1*ia2) + va1 + ia2))
    let margin = 180 + 180/pi*cph(loop)
    let gain_db = db(loop)
    let above = gain_db ge 0
    let k = mean(above)*length(above) - 1
    let fraction = gain_db[k]/(gain_db[k] - gain_db[k+1])
    let log_low = log10(real(frequency[k]))
    let log_high = log10(real(frequency[k+1]))
    let crossover_mhz = 10^(log_low + fraction*(log_high - log_low))/1e6
    let phase_margin = margin[k] + fraction*(margin[k+1] - margin[k])
    let dc_gain_db = gain_db[0]
    if $load = 1k
      echo "phase_margin_code{$code}_deg = $&phase_margin"
      echo "crossover_code{$code}_mhz = $&crossover_mhz"
      echo "loop_gain_code{$code}_db = $&dc_gain_db"
    else
      echo "phase_margin_code{$code}_load{$load}_deg = $&phase_margin"
    end
  end
end

* start-up at code 7, model load then light load
alterparam code2 = 1
alterparam code1 = 1
alterparam code0 = 1
foreach load 1k 1857
  alterparam rload = $load
  reset
  tran 2n 10u 0 5n
  let final = v(vreg)[length(v(vreg))-1]
  let peak = vecmax(v(vreg))
  let outside = abs(v(vreg) - final) gt 0.01*final
  let settle_us = (vecmax(outside*time) - 1u)*1e6
  let before = vecmax(v(vreg)*(time lt 1u))
  if $load = 1k
    echo "vreg_peak_v = $&peak"
    echo "vreg_final_v = $&final"
    echo "vreg_settle_us = $&settle_us"
    echo "vreg_disabled_v = $&before"
  else
    echo "vreg_peak_light_v = $&peak"
    echo "vreg_settle_light_us = $&settle_us"
  end
end
.endc
.end
