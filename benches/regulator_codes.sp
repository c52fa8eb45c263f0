okefa regulator output at every trim code

.param code0=0 code1=0 code2=0

* supplies and reference
vdd vdd 0 {vdd}
vdd33 vdd33 0 {vdd33}
vref vref 0 1.1
ibias vdd ibias 10u
ven en_source 0 {vdd}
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

* filter load model, 1.3 mA at 1.3 V
rfilter vreg 0 1k
cfilter vreg 0 50p

.control
let vregs = vector(8)
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code/4)
  let bit1 = floor($code/2) - 2*bit2
  let bit0 = $code - 2*floor($code/2)
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  reset
  op
  let vregs[$code] = v(vreg)
  echo "vreg_code{$code}_v = $&v(vreg)"
  let quiescent = 1e6*(-i(vdd33) - v(vreg)/1k)
  echo "quiescent_code{$code}_ua = $&quiescent"
end

let steps = vregs[1,7] - vregs[0,6]
let largest = 1000*vecmax(steps)
let smallest = 1000*vecmin(steps)
echo "step_largest_mv = $&largest"
echo "step_smallest_mv = $&smallest"
.endc
.end
