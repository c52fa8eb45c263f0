okefa tune detector, comparator and fine dac alone

.param fref=2e6 amplitude=75m phase=0 vrep_level=1.155
.options method=gear reltol=1e-4

* supplies, reference and bias sinks
vsupply vdd 0 {vdd}
vsupply33 vdd33 0 {vdd33}
vtune vdd_tune 0 {vdd}
vtune33 vdd33_tune 0 {vdd33}
vreference vref 0 1.1
ireg_bias ib_reg 0 10u
itune_bias ib_tune 0 1u

* regulator with its trim pins and the filter's load model
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
xreg vref trim2 trim1 trim0 ib_reg vreg vdd vdd33 0 tap okefa_regulator
rfilter vreg 0 1k
cfilter vreg 0 50p
vtap_sense tap_dac tap 0

* fine code pins
vfine0 fine0 0 0
vfine1 fine1 0 0
vfine2 fine2 0 0
vfine3 fine3 0 0
vfine4 fine4 0 0
vfine5 fine5 0 0
vfine_en fine_en 0 0

* replica supply, with the replica's output common mode from a self-biased cell
vrep_supply vrep 0 {vrep_level}
vrep_cm vrep_trip 0 {vrep_level}
xtrip trip trip trip trip vrep_trip 0 okefa_nauta
ecm cm 0 trip 0 1

* replica outputs, i = cos(wt + phase) and q = sin(wt + phase)
vinip inip cm sin(0 {amplitude/2} {fref} 0 0 {90 + phase})
vinin inin cm sin(0 {amplitude/2} {fref} 0 0 {270 + phase})
vinqp inqp cm sin(0 {amplitude/2} {fref} 0 0 {phase})
vinqn inqn cm sin(0 {amplitude/2} {fref} 0 0 {180 + phase})

* reference phases with 1 ns edges centred on the zero crossings of cos and sin
vp0 p0 0 pulse(0 {vdd} 374.5n 1n 1n 249n 500n)
vp2 p2 0 pulse(0 {vdd} 499.5n 1n 1n 249n 500n)
vp4 p4 0 pulse(0 {vdd} 624.5n 1n 1n 249n 500n)
vp6 p6 0 pulse(0 {vdd} 749.5n 1n 1n 249n 500n)

* one window of 2 periods from a rising edge of p0, as the logic runs it, strobe at its end and
* dump 30 ns later
vdetector_en detector_en 0 pwl(0 0 10n 0 11n {vdd})
vdump dump 0 pwl(0 {vdd} 874.5n {vdd} 875.5n 0 1904.5n 0 1905.5n {vdd})
vstrobe strobe 0 pwl(0 0 1874.5n 0 1875.5n {vdd})

xtune inip inin inqp inqn vrep p0 p2 p4 p6 detector_en dump strobe decision
+ fine5 fine4 fine3 fine2 fine1 fine0 fine_en ib_tune vref tap_dac vdd_tune vdd33_tune 0 okefa_tune

* unit-G supply, as the servo would lock the replica
vgm_supply vrep_gm 0 1.1
vgm_cm gm_cm 0 0.5
vgm_inp gm_inp gm_cm dc 0 ac 0.5
vgm_inn gm_inn gm_cm dc 0 ac -0.5
xgm gm_inp gm_inn gm_outp gm_outn vrep_gm 0 okefa_nauta
vgm_outp gm_outp gm_cm 0
vgm_outn gm_outn gm_cm 0
xgm_trip gm_trip gm_trip gm_trip gm_trip vrep_gm 0 okefa_nauta

.control
* Every vector is made here, before the first analysis, because only these survive the plots
* that later analyses open.
let supply = 0
let supply33 = 0
let lock = -1
let v = 0
let g = 0
let trip_v = 0
let last_v = 0
let last_g = 0
let vint = 0
let lag_v = 0
let lead_v = 0
let lag_decision = 0
let lead_decision = 0
let lag_level = 0
let lead_level = 0
let detector_ua = 0
let detector_logic_ua = 0
let detector_uw = 0
let slope = 0
let decided = 0
let low = 0
let high = 0
let middle = 0
let step_count = 0
let flip = 0
let offset_pct = 0
let vregs = vector(64)
let remainder = 0
let bit = 0
let level = 0
let steps = 0
let step_mean = 0
let step_smallest = 0
let step_largest = 0
let span = 0
let top = 0
let overlap = 0
let tap_current = 0
let power = 0

op
let supply = v(vdd)
let supply33 = v(vdd33)

* unit G search over the replica supply
let v = 0.80
while v < 1.505
  alter vgm_supply dc = v
  op
  let trip_v = v(gm_trip)
  alter vgm_cm dc = trip_v
  ac lin 1 1k 1k
  let g = real(i(vgm_outp) - i(vgm_outn))/2
  if (g >= 60e-6) & (last_g < 60e-6) & (last_v > 0)
    let lock = last_v + (v - last_v)*(60e-6 - last_g)/(g - last_g)
  end
  let last_v = v
  let last_g = g
  let v = v + 0.02
end
if lock < 0
  echo "tune_alone: no replica supply from 0.80 V to 1.50 V gives the unit G"
  quit 1
end
echo "vrep_lock_v = $&lock"
alterparam vrep_level = $&lock

* voltage across the feedback capacitors at the strobe, a degree either side of lock
save v(xtune.int_p) v(xtune.int_n) v(xtune.sum_p) v(xtune.sum_n) v(decision) v(vreg)
save i(vrep_supply) i(vtune) i(vtune33) i(vtap_sense)
alterparam phase = -1
reset
tran 1n 1.96u 0 2n
let vint = v(xtune.int_p) - v(xtune.int_n) + v(xtune.sum_p) - v(xtune.sum_n)
meas tran lag_v find vint at=1875n
meas tran lag_decision find v(decision) at=1950n
meas tran detector_ua avg i(vrep_supply) from=0.9u to=1.8u
meas tran detector_logic_ua avg i(vtune) from=0.9u to=1.8u
alterparam phase = 1
reset
tran 1n 1.96u 0 2n
let vint = v(xtune.int_p) - v(xtune.int_n) + v(xtune.sum_p) - v(xtune.sum_n)
meas tran lead_v find vint at=1875n
meas tran lead_decision find v(decision) at=1950n
let slope = 1e3*(lag_v - lead_v)/2
let lag_level = lag_decision gt supply/2
let lead_level = lead_decision gt supply/2
let detector_uw = -1e6*(detector_ua*lock + detector_logic_ua*supply)
echo "integrated_mv_per_deg = $&slope"
echo "decision_lag = $&lag_level"
echo "decision_lead = $&lead_level"
echo "detector_power_uw = $&detector_uw"

* phase at which the decision flips, by bisection
let low = -1
let high = 1
let step_count = 0
while step_count < 5
  let middle = (low + high)/2
  alterparam phase = $&middle
  reset
  tran 1n 1.96u 0 2n
  meas tran decided find v(decision) at=1950n
  if decided > supply/2
    let low = middle
  else
    let high = middle
  end
  let step_count = step_count + 1
end
let flip = (low + high)/2
let offset_pct = flip/1.15
echo "detector_offset_deg = $&flip"
echo "detector_offset_pct = $&offset_pct"

* fine dac into the regulator's tap, detector idle
alter vfine_en dc = $&supply
alter vtrim0 dc = $&supply
alter vtrim1 dc = $&supply
alter vtrim2 dc = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let remainder = $code
  foreach position 5 4 3 2 1 0
    let bit = floor(remainder/2^$position)
    let remainder = remainder - bit*2^$position
    let level = bit*supply
    alter vfine$position dc = $&level
  end
  op
  let vregs[$code] = v(vreg)
  if $code = 32
    let tap_current = 1e9*i(vtap_sense)
    echo "tap_code32_na = $&tap_current"
  end
end
let steps = 1e3*(vregs[1,63] - vregs[0,62])
let step_mean = mean(steps)
let step_smallest = vecmin(steps)
let step_largest = vecmax(steps)
let span = 1e3*(vregs[63] - vregs[0])
echo "fine_step_mean_mv = $&step_mean"
echo "fine_step_smallest_mv = $&step_smallest"
echo "fine_step_largest_mv = $&step_largest"
echo "fine_span_mv = $&span"

* overlap of each coarse code's top with the next one's bottom
foreach coarse 0 1 2 3 4 5 6 7
  let remainder = $coarse
  foreach position 2 1 0
    let bit = floor(remainder/2^$position)
    let remainder = remainder - bit*2^$position
    let level = bit*supply
    alter vtrim$position dc = $&level
  end
  foreach position 5 4 3 2 1 0
    alter vfine$position dc = 0
  end
  op
  if $coarse > 0
    let overlap = 1e3*(top - v(vreg))
    echo "fine_overlap_mv = $&overlap"
  else
    echo "vreg_bottom_v = $&v(vreg)"
  end
  foreach position 5 4 3 2 1 0
    alter vfine$position dc = $&supply
  end
  op
  let top = v(vreg)
end
echo "vreg_top_v = $&top"

* tap current with the dac off, at both ends of the code
alter vfine_en dc = 0
op
let tap_current = 1e12*i(vtap_sense)
echo "tap_off_pa = $&tap_current"
foreach position 5 4 3 2 1 0
  alter vfine$position dc = 0
end
op
let tap_current = 1e12*i(vtap_sense)
echo "tap_off_pa = $&tap_current"

* hold, replica and detector off, dac on at code 32, then trim mode with the dac off
alter vrep_supply dc = 0
alter vrep_cm dc = 0
alter vfine5 dc = $&supply
alter vfine_en dc = $&supply
op
let power = -1e6*(supply*i(vtune) + supply33*i(vtune33))
echo "hold_power_uw = $&power"
alter vfine_en dc = 0
op
let power = -1e6*(supply*i(vtune) + supply33*i(vtune33))
echo "trim_power_uw = $&power"
.endc
.end
