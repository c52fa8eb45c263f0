complex filter alone, quadrature ac drive
.include ../circuits/okefa_filter.spice

vreg vreg 0 1.16
xdut iinp iinn qinp qinn ioutp ioutn qoutp qoutn vcm vreg 0 okefa_filter

* quadrature drive about vcm, 1 V differential per branch
vip iinp vcm dc 0 ac 0.5 0
vin iinn vcm dc 0 ac 0.5 180
vqp qinp vcm dc 0 ac 0.5 -90
vqn qinn vcm dc 0 ac 0.5 90

* adc load
clip ioutp 0 1p
clin ioutn 0 1p
clqp qoutp 0 1p
clqn qoutn 0 1p

.control
let centre = 0
let gain_2m = 0
let image_2m = 0
let leak = 0

op
let out_cm = ((v(ioutp)+v(ioutn)+v(qoutp)+v(qoutn))/4 - v(vcm))*1e3
let ireg = -i(vreg)*1e3
echo "vcm_v = $&v(vcm)"
echo "ireg_ma = $&ireg"
echo "out_cm_error_mv = $&out_cm"

* centre at each trim code
foreach code 0 1 2 3 4 5 6 7
  alter vreg dc = 0.94 + 0.069*$code
  ac lin 301 0.01meg 6meg
  let hdb = db(((v(ioutp)-v(ioutn)) + j(1)*(v(qoutp)-v(qoutn)))/2)
  let peak = vecmax(hdb)
  meas ac f_low when hdb=peak-3 rise=1
  meas ac f_high when hdb=peak-3 fall=1
  let centre = (f_low + f_high)/2e6
  echo "centre_code{$code}_mhz = $&centre"
end
alter vreg dc = 1.16

* positive frequencies
ac lin 601 0.01meg 6meg
let hpos = ((v(ioutp)-v(ioutn)) + j(1)*(v(qoutp)-v(qoutn)))/2
let hdb = db(hpos)
let peak = vecmax(hdb)
meas ac f_low when hdb=peak-3 rise=1
meas ac f_high when hdb=peak-3 fall=1
let centre = (f_low + f_high)/2e6
meas ac gain_db find hdb at=2meg
let gain_2m = gain_db
let mirror_db = db(((v(ioutp)-v(ioutn)) - j(1)*(v(qoutp)-v(qoutn)))/2) - hdb
meas ac leak_db find mirror_db at=2meg
let leak = leak_db

* image, Q leads I
alter vqp acphase = 90
alter vqn acphase = -90
ac lin 1 2meg 2meg
let hneg = conj(((v(ioutp)-v(ioutn)) - j(1)*(v(qoutp)-v(qoutn)))/2)
let image_2m = db(hneg)
let rejection = gain_2m - image_2m

echo "centre_mhz = $&centre"
echo "gain_2mhz_db = $&gain_2m"
echo "image_rejection_db = $&rejection"
echo "iq_leak_db = $&leak"
.endc
.end
