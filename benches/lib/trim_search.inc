.control
set trim_code_best = -1
set trim_error_best = 1e30
alterparam q_phase = -90
reset
* Every operating point of the channel has needed gmin stepping after its direct Newton iterations
* failed (the channel benches' logs), so the search goes straight to gmin stepping, which saves about
* 0.9 s an operating point. The option ends at the reset after the search.
option noopiter
* each code is set on the trim pins' sources with alter, which needs no reset, so that a code costs
* an operating point and a sweep; the chosen code is then set as the parameter, for later resets
let trim_pin_high = @vsupply[dc]
foreach trim_index 0 1 2 3 4 5 6 7
  let trim_pin = trim_pin_high*floor($trim_index/4)
  alter vtrim2 dc = $&trim_pin
  let trim_pin = trim_pin_high*(floor($trim_index/2) - 2*floor($trim_index/4))
  alter vtrim1 dc = $&trim_pin
  let trim_pin = trim_pin_high*($trim_index - 2*floor($trim_index/2))
  alter vtrim0 dc = $&trim_pin
  ac dec 100 1k 8meg

  * clear both crossings first, because a failed meas keeps its last value
  let trim_low = -1
  let trim_high = -1
  let trim_zmag = abs(v(ioutp) - v(ioutn) + j(v(qoutp) - v(qoutn)))/2
  let trim_zhalf = vecmax(trim_zmag)/sqrt(2)
  meas ac trim_low when trim_zmag=$&trim_zhalf rise=1
  meas ac trim_high when trim_zmag=$&trim_zhalf fall=last

  * a band that holds at the first point reaches DC, so its lower edge is 0 Hz
  * and one that holds at the last point has no upper edge in the sweep
  if trim_zmag[0] >= trim_zhalf
    let trim_low = 0
  end
  if trim_zmag[length(trim_zmag) - 1] >= trim_zhalf
    let trim_high = -1
  end

  let trim_centre = (trim_low + trim_high)/2
  let trim_error = abs(trim_centre - 2e6)
  if trim_low >= 0 & trim_high > trim_low & trim_error < $trim_error_best
    set trim_code_best = $trim_index
    set trim_error_best = "$&trim_error"
  end
  echo "trim_search code $trim_index centre $&trim_centre"
end

if $trim_code_best < 0
  echo "trim_search: no code gave a centre frequency"
  quit 1
end
alterparam trim_code = $trim_code_best
alterparam q_phase = -90
reset
echo "code = $trim_code_best"
.endc
