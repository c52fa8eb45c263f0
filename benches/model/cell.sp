okefa_nauta characterised for the model: small-signal figures against vreg, large-signal surface
* Inputs and outputs are held differentially about the trip point of the same supply, as in the
* filter, where every node sits at the replica's trip point.
vreg vreg 0 1.1
vcm cm 0 0.5
vd d 0 0
vo o 0 0

* transconductance and input capacitance, outputs held
vid_p inp cm dc 0 ac 0.5
vid_n inn cm dc 0 ac -0.5
eid_p inp_dc inp d 0 0.5
eid_n inn_dc inn d 0 -0.5
vsup vreg vreg_gm 0
xgm inp_dc inn_dc outp_dc outn_dc vreg_gm 0 okefa_nauta
eod_p outp_dc outp o 0 0.5
eod_n outn_dc outn o 0 -0.5
vop outp cm 0
von outn cm 0

* output conductance and capacitance, differential and common mode
xgo cm cm gop gon vreg 0 okefa_nauta
vod_p gop cm dc 0 ac 0.5
vod_n gon cm dc 0 ac {-0.5*differential}
.param differential=1

* trip point, every inverter self-biased
xtrip trip trip trip trip vreg 0 okefa_nauta

.control
* vectors made before the first analysis survive the plots that later analyses open
let g = 0
let gout = 0
let gcm = 0
let target = 60e-6
let vlast = 0
let glast = 0
let vfound = -1
let trip_v = 0
let supply = 0
let cin = 0
let cout = 0
let lag = 0
let ctrans = 0
let v = 0.90
while v < 1.505
  alter vreg dc = v
  op
  let trip_v = v(trip)
  alter vcm dc = trip_v
  op
  let supply = i(vsup)
  ac lin 1 1k 1k
  let g = real(i(vop) - i(von))/2
  let gout = real(i(vod_n) - i(vod_p))/2
  ac lin 1 2meg 2meg
  * each side sees half of the differential drive, so its capacitance is the whole current over 1 V
  let lag = -cph(i(vop) - i(von))/(2*pi*2e6)
  let ctrans = lag*g
  let cin = -imag(i(vid_p) - i(vid_n))/(2*pi*2e6)
  let cout = imag(i(vod_n) - i(vod_p))/(2*pi*2e6)
  alterparam differential = -1
  reset
  alter vreg dc = v
  alter vcm dc = trip_v
  ac lin 1 1k 1k
  * both outputs up by 0.5 V: each side's current over 0.5 V
  let gcm = -real(i(vod_p) + i(vod_n))
  alterparam differential = 1
  reset
  echo "cell vreg $&v g $&g gout $&gout gcm $&gcm vtrip $&trip_v idd $&supply cin $&cin cout $&cout ctrans $&ctrans"
  if (g >= target) & (glast < target) & (vlast > 0)
    let vfound = vlast + (v - vlast)*(target - glast)/(g - glast)
  end
  let vlast = v
  let glast = g
  let v = v + 0.05
end
if vfound < 0
  echo "model cell: no vreg from 0.90 V to 1.50 V gives the unit G"
  quit 1
end
echo "cell unit_g_vreg $&vfound"

* large-signal surface at the supply of the unit G: the differential output current against the
* differential input and output voltages
alter vreg dc = vfound
op
let trip_v = v(trip)
alter vcm dc = trip_v
set appendwrite
foreach output_level -0.6 -0.5 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6
  alter vo dc = $output_level
  dc vd -0.6 0.6 0.02
  let surface_i = (i(vop) - i(von))/2
  let surface_ic = (i(vop) + i(von))/2
  let surface_supply = i(vsup)
  let surface_vo = v(o)
  wrdata cell_surface.txt surface_vo surface_i surface_ic surface_supply
end
.endc
.end
