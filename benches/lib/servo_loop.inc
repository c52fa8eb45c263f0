* replica, detector, fine DAC and regulator with the tune logic, the filter stood in for by its load
.param en_delay=1u rload=1k

* supplies, reference and bias
vsupply vdd 0 {vdd}
vsupply33 vdd33 0 {vdd33}
vreference vref_drive 0 1.1
rreference vref_drive vref 1k
creference vref 0 100p
ibias_bench vdd ibias 10u
ven en_drive 0 pulse({en_low} {vdd} {en_delay} 10n 10n 1 2)
ren en_drive en 1k

* blocks
xbias ibias en ib_tia_i ib_tia_q ib_reg ib_tune vdd 0 okefa_bias
vtia_i ib_tia_i 0 0.6
vtia_q ib_tia_q 0 0.6
xregulator vref coarse2 coarse1 coarse0 ib_reg vreg vdd vdd33 0 tap okefa_regulator
rfilter vreg 0 {rload}
cfilter vreg 0 50p
xreplica p0 p1 p2 p3 p4 p5 p6 p7 replica_ip replica_in replica_qp replica_qn replica_en vreg vrep vdd 0 okefa_replica
xtune replica_ip replica_in replica_qp replica_qn vrep p0 p2 p4 p6 detector_en dump strobe decision
+ fine5 fine4 fine3 fine2 fine1 fine0 fine_en ib_tune vref tap vdd vdd33 0 okefa_tune

.include logic.inc
