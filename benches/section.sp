okefa drawn section alone, complex pole centre after trim
.param trim_code=3 q_phase=-90

.include ../circuits/okefa_bias.spice
.include ../circuits/okefa_regulator.spice

* section terminated as node 3 of the ladder, its second ladder cell fed back from its own node
xsection iap ian ioutn ioutp qap qan qoutn qoutp ioutp ioutn qoutp qoutn vreg 0 okefa_section

* supplies, reference and bias as in the channel
vsupply vdd 0 {vdd}
vsupply33 vdd33 0 {vdd33}
vreference vref_drive 0 1.1
rreference vref_drive vref 1k
ibias_bench vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias ibias en ib_tia_i ib_tia_q ib_reg ib_tune vdd 0 okefa_bias
xregulator vref trim2 trim1 trim0 ib_reg vreg vdd vdd33 0 tap okefa_regulator

* the TIA bias outputs sink into the core rail, where the TIAs would take them
rtia_i vdd ib_tia_i 1k
rtia_q vdd ib_tia_q 1k
rtune vdd33 ib_tune 1k

.include lib/trim_pins.inc

* input common mode from a replica of the input inverter, as the filter makes vcm
xrep_n vcm vcm 0 0 sg13_lv_nmos w=1.75u l=3u ng=1
xrep_p vcm vcm vreg vreg sg13_lv_pmos w=8u l=3u ng=2

* quadrature drive of the first ladder cells, 1 V differential per branch through 1 kohm a side
vip ip_drive vcm dc 0 ac 0.5 0
vin in_drive vcm dc 0 ac 0.5 180
vqp qp_drive vcm dc 0 ac 0.5 {q_phase}
vqn qn_drive vcm dc 0 ac 0.5 {q_phase+180}
rip ip_drive iap 1k
rin in_drive ian 1k
rqp qp_drive qap 1k
rqn qn_drive qan 1k

* adc sampling input
cadc_ip ioutp 0 1p
cadc_in ioutn 0 1p
cadc_qp qoutp 0 1p
cadc_qn qoutn 0 1p

.save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(vreg)
.include lib/trim_search.inc

.control
op
echo "vreg_v = $&v(vreg)"

* centre from the outermost -3 dB edges of the positive-frequency response
ac lin 1000 10k 8meg
let section_zmag = abs(v(ioutp) - v(ioutn) + j(v(qoutp) - v(qoutn)))/2
let section_zhalf = vecmax(section_zmag)/sqrt(2)
meas ac section_low when section_zmag=$&section_zhalf rise=1
meas ac section_high when section_zmag=$&section_zhalf fall=last
let centre = (section_low + section_high)/2e6
let peak_db = db(vecmax(section_zmag))
echo "centre_mhz = $&centre"
echo "peak_db = $&peak_db"
.endc
.end
