.subckt okefa iinp iinn qinp qinn ioutp ioutn qoutp qoutn vdd vdd33 vss vref ibias en range trim2 trim1 trim0 vreg
xbias ibias en ib_tia_i ib_tia_q ib_reg vdd vss okefa_bias
xtia_i iinp iinn tia_ip tia_in vcm range ib_tia_i vdd vdd33 vss okefa_tia
xtia_q qinp qinn tia_qp tia_qn vcm range ib_tia_q vdd vdd33 vss okefa_tia
xfilter tia_ip tia_in tia_qp tia_qn ioutp ioutn qoutp qoutn vcm vreg vss okefa_filter
xregulator vref trim2 trim1 trim0 ib_reg vreg vdd vdd33 vss tap okefa_regulator

* estimated wire loads, about 0.1 fF/um of metal 2 to 3
xwire_tia_ip tia_ip vss cparasitic c=40f
xwire_tia_in tia_in vss cparasitic c=40f
xwire_tia_qp tia_qp vss cparasitic c=40f
xwire_tia_qn tia_qn vss cparasitic c=40f
xwire_vcm vcm vss cparasitic c=60f
xwire_vreg vreg vss cparasitic c=200f
xwire_ib_tia_i ib_tia_i vss cparasitic c=30f
xwire_ib_tia_q ib_tia_q vss cparasitic c=30f
xwire_ib_reg ib_reg vss cparasitic c=30f
.ends okefa
