.subckt okefa_core iinp iinn qinp qinn ioutp ioutn qoutp qoutn vdd vdd33 vss vref ibias en range
+ coarse2 coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0 fine_en replica_en detector_en
+ p0 p1 p2 p3 p4 p5 p6 p7 dump strobe decision vreg
xbias ibias en ib_tia_i ib_tia_q ib_reg ib_tune vdd vss okefa_bias
xtia_i iinp iinn tia_ip tia_in vcm range ib_tia_i vdd vdd33 vss okefa_tia
xtia_q qinp qinn tia_qp tia_qn vcm range ib_tia_q vdd vdd33 vss okefa_tia
xfilter tia_ip tia_in tia_qp tia_qn ioutp ioutn qoutp qoutn vcm vreg vss okefa_filter
xregulator vref coarse2 coarse1 coarse0 ib_reg vreg vdd vdd33 vss tap okefa_regulator

* servo loop
xreplica p0 p1 p2 p3 p4 p5 p6 p7 replica_ip replica_in replica_qp replica_qn replica_en vreg vrep vdd vss okefa_replica
xtune replica_ip replica_in replica_qp replica_qn vrep p0 p2 p4 p6 detector_en dump strobe decision
+ fine5 fine4 fine3 fine2 fine1 fine0 fine_en ib_tune vref tap vdd vdd33 vss okefa_tune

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
xwire_ib_tune ib_tune vss cparasitic c=30f
xwire_tap tap vss cparasitic c=30f
.ends okefa_core
