* phase margin and unity-gain frequency of the vector loop_gain, read inside a .control block
let loop_magnitude = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac loop_unity when loop_magnitude=1 fall=1
meas ac loop_phase_unity find loop_phase at=$&loop_unity
let loop_margin = 180 + loop_phase_unity
let loop_unity_mhz = loop_unity/1e6
