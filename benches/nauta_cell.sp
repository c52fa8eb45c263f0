nauta cell transconductance, output conductance and gain at the supply of the unit G
vreg vreg 0 1.1
vcm cm 0 0.5

* transconductance
vid_p inp cm dc 0 ac 0.5
vid_n inn cm dc 0 ac -0.5
vsup vreg vreg_gm 0
xgm inp inn outp outn vreg_gm 0 okefa_nauta
vop outp cm 0
von outn cm 0

* output conductance
xgo cm cm gop gon vreg 0 okefa_nauta
vod_p gop cm dc 0 ac 0.5
vod_n gon cm dc 0 ac -0.5

* trip point, every inverter self-biased
xtrip trip trip trip trip vreg 0 okefa_nauta

.control
* Every vector is made here, before the first analysis, because only these survive
* the plots that later analyses open.
let target = 60e-6
let g = 0
let gout = 0
let trip_v = 0
let idd = 0
let g_us = 0
let gout_us = 0
let idd_ua = 0
let gm_over_id = 0
let gain = 0
let phase = 0
let vlast = 0
let glast = 0
let vfound = -1

* G against vreg, for the supply that gives the unit G
let v = 0.70
while v < 1.505
  alter vreg dc = v
  op
  let trip_v = v(trip)
  alter vcm dc = trip_v
  ac lin 1 1k 1k
  let g = real(i(vop) - i(von))/2
  if (g >= target) & (glast < target) & (vlast > 0)
    let vfound = vlast + (v - vlast)*(target - glast)/(g - glast)
  end
  let vlast = v
  let glast = g
  let v = v + 0.02
end

* no supply up to the lv rating gives the unit G, so no figure is printed and the run fails
if vfound < 0
  echo "nauta_cell: no vreg from 0.70 V to 1.50 V gives the unit G"
  quit 1
end
echo "vreg_unit_g_v = $&vfound"

* every figure at that supply, the one that the trim picks
alter vreg dc = vfound
op
let trip_v = v(trip)
alter vcm dc = trip_v
op
let idd = i(vsup)
ac lin 1 1k 1k
let g = real(i(vop) - i(von))/2
let gout = real(i(vod_n) - i(vod_p))/2
let gain = 20*log10(g/gout)
ac lin 1 2meg 2meg
let phase = 180/pi*cph((i(vop) - i(von))/2)
let g_us = g*1e6
let gout_us = gout*1e6
let idd_ua = idd*1e6
let gm_over_id = 8*g/idd
echo "gain_db = $&gain"
echo "g_us = $&g_us"
echo "gout_us = $&gout_us"
echo "vcm_v = $&trip_v"
echo "idd_ua = $&idd_ua"
echo "gm_over_id = $&gm_over_id"
echo "g_phase_2mhz_deg = $&phase"
.endc
.end
