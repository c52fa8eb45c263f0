* parallel rlc stand-in for the channel, driven like the i branch; the q outputs stay at zero
.param q_phase=-90
.param quality=5 twopi=6.283185307
.param inductance={1k/(twopi*centre*quality)}
.param capacitance={highpass ? 1e-18 : lowpass ? 1/(twopi*1k*corner) : 1/((twopi*centre)**2*inductance)}
.param corner_inductance={1k/(twopi*corner)}
iinput 0 tank dc 0 ac 1
rtank tank 0 1k
ltank tank 0 {highpass ? corner_inductance : lowpass ? 1 : inductance}
ctank tank 0 {capacitance}
eoutput ioutp 0 tank 0 1
routput ioutn 0 1k
vq_plus qoutp 0 0
vq_minus qoutn 0 0
