complex filter common-mode kick
.include ../circuits/okefa_filter.spice

vreg vreg 0 1.16
xdut iinp iinn qinp qinn ioutp ioutn qoutp qoutn vcm vreg 0 okefa_filter
vip iinp vcm 0
vin iinn vcm 0
vqp qinp vcm 0
vqn qinn vcm 0
clip ioutp 0 1p
clin ioutn 0 1p
clqp qoutp 0 1p
clqn qoutn 0 1p

* common-mode kicks, I up and Q down, at node 1, the inductor node and node 3
* A top-level node named after a flattened inner net (xdut.i1p) joins that net, so the
* kicks reach the inner ladder nodes without extra ports.
.param kick = 10u
ik1ip 0 xdut.i1p pulse(0 {kick} 0.5u 1n 1n 20n)
ik1in 0 xdut.i1n pulse(0 {kick} 0.5u 1n 1n 20n)
ik1qp xdut.q1p 0 pulse(0 {kick} 0.5u 1n 1n 20n)
ik1qn xdut.q1n 0 pulse(0 {kick} 0.5u 1n 1n 20n)
iklip 0 xdut.ilp pulse(0 {kick} 1.5u 1n 1n 20n)
iklin 0 xdut.iln pulse(0 {kick} 1.5u 1n 1n 20n)
iklqp xdut.qlp 0 pulse(0 {kick} 1.5u 1n 1n 20n)
iklqn xdut.qln 0 pulse(0 {kick} 1.5u 1n 1n 20n)
ik3ip 0 ioutp pulse(0 {kick} 2.5u 1n 1n 20n)
ik3in 0 ioutn pulse(0 {kick} 2.5u 1n 1n 20n)
ik3qp qoutp 0 pulse(0 {kick} 2.5u 1n 1n 20n)
ik3qn qoutn 0 pulse(0 {kick} 2.5u 1n 1n 20n)

.options method=gear reltol=1e-4
.control
save xdut.i1p xdut.i1n xdut.q1p xdut.q1n xdut.ilp xdut.iln xdut.qlp xdut.qln ioutp ioutn qoutp qoutn
tran 1n 3.5u
let d1 = (v(xdut.i1p)+v(xdut.i1n)-v(xdut.q1p)-v(xdut.q1n))/2
let dl = (v(xdut.ilp)+v(xdut.iln)-v(xdut.qlp)-v(xdut.qln))/2
let d3 = (v(ioutp)+v(ioutn)-v(qoutp)-v(qoutn))/2

meas tran peak_1 max d1 from=0.5u to=1.5u
meas tran peak_l max dl from=1.5u to=2.5u
meas tran peak_3 max d3 from=2.5u to=3.5u
let tenth_1 = peak_1/10
let tenth_l = peak_l/10
let tenth_3 = peak_3/10
meas tran fall_1 when d1=tenth_1 fall=last from=0.5u to=1.5u
meas tran fall_l when dl=tenth_l fall=last from=1.5u to=2.5u
meas tran fall_3 when d3=tenth_3 fall=last from=2.5u to=3.5u
meas tran end_1 find d1 at=1.49u
meas tran end_l find dl at=2.49u
meas tran end_3 find d3 at=3.49u
let cm_decay_node1_us = (fall_1 - 0.5e-6)*1e6
let cm_decay_nodel_us = (fall_l - 1.5e-6)*1e6
let cm_decay_node3_us = (fall_3 - 2.5e-6)*1e6
let cm_kick_node1_mv = peak_1*1e3
let cm_kick_nodel_mv = peak_l*1e3
let cm_kick_node3_mv = peak_3*1e3
let cm_residual_node1_mv = abs(end_1*1e3)
let cm_residual_nodel_mv = abs(end_l*1e3)
let cm_residual_node3_mv = abs(end_3*1e3)
echo "cm_kick_mv = $&cm_kick_node1_mv"
echo "cm_kick_mv = $&cm_kick_nodel_mv"
echo "cm_kick_mv = $&cm_kick_node3_mv"
echo "cm_decay_us = $&cm_decay_node1_us"
echo "cm_decay_us = $&cm_decay_nodel_us"
echo "cm_decay_us = $&cm_decay_node3_us"
echo "cm_residual_mv = $&cm_residual_node1_mv"
echo "cm_residual_mv = $&cm_residual_nodel_mv"
echo "cm_residual_mv = $&cm_residual_node3_mv"
.endc
.end
