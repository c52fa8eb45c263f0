okefa bias mirror outputs and enable

.param enable=1

vdd vdd 0 {vdd}
vdd33 vdd33 0 {vdd33}
ibias vdd ibias 10u
ven en_source 0 {enable*vdd}
ren en_source en 1k

* loads at the levels of the receiving diodes
vtia_i ib_tia_i_source 0 0.6
vtia_q ib_tia_q_source 0 0.6
vreg_diode ib_reg_source 0 {vdd33 - 1}
vtune_diode ib_tune_source 0 {vdd33 - 1}
vsense_i ib_tia_i_source ib_tia_i 0
vsense_q ib_tia_q_source ib_tia_q 0
vsense_reg ib_reg_source ib_reg 0
vsense_tune ib_tune_source ib_tune 0

xbias ibias en ib_tia_i ib_tia_q ib_reg ib_tune vdd 0 okefa_bias

.control
op
let tia_i = 1e6*i(vsense_i)
let tia_q = 1e6*i(vsense_q)
let reg = 1e6*i(vsense_reg)
let tune = 1e6*i(vsense_tune)
let headroom = v(vdd) - v(ibias)
echo "ib_tia_i_on_ua = $&tia_i"
echo "ib_tia_q_on_ua = $&tia_q"
echo "ib_reg_on_ua = $&reg"
echo "ib_tune_on_ua = $&tune"
echo "ibias_pin_v = $&v(ibias)"
echo "ibias_headroom_v = $&headroom"

alterparam enable = 0
reset
op
let tia_i = 1e9*i(vsense_i)
let tia_q = 1e9*i(vsense_q)
let reg = 1e9*i(vsense_reg)
let tune = 1e9*i(vsense_tune)
echo "ib_tia_i_off_na = $&tia_i"
echo "ib_tia_q_off_na = $&tia_q"
echo "ib_reg_off_na = $&reg"
echo "ib_tune_off_na = $&tune"
echo "ibias_pin_off_v = $&v(ibias)"
.endc
.end
