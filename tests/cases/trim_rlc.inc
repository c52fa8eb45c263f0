* eight parallel rlc stand-ins for the channel, one for each trim code, driven like the i branch;
* the i output follows the tank that the trim pins select, and the q outputs stay at zero
* A case gives centre, corner, highpass and lowpass as functions of the code.
.param q_phase=-90 vdd=1.2 trim_code=0
.param quality=5 twopi=6.283185307
vsupply vdd 0 {vdd}
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*floor(trim_code/4)}

.subckt trim_tank out code=0
.param f0={centre(code)} fc={corner(code)} hp={highpass(code)} lp={lowpass(code)}
.param inductance={1k/(twopi*f0*quality)}
.param capacitance={hp ? 1e-18 : lp ? 1/(twopi*1k*fc) : 1/((twopi*f0)**2*inductance)}
.param corner_inductance={1k/(twopi*fc)}
iinput 0 tank dc 0 ac 1
rtank tank 0 1k
ltank tank 0 {hp ? corner_inductance : lp ? 1 : inductance}
ctank tank 0 {capacitance}
eoutput out 0 tank 0 1
.ends

xtank0 tank0 trim_tank code=0
xtank1 tank1 trim_tank code=1
xtank2 tank2 trim_tank code=2
xtank3 tank3 trim_tank code=3
xtank4 tank4 trim_tank code=4
xtank5 tank5 trim_tank code=5
xtank6 tank6 trim_tank code=6
xtank7 tank7 trim_tank code=7
bselect ioutp 0 v = (v(trim_read) == 0)*v(tank0) + (v(trim_read) == 1)*v(tank1) + (v(trim_read) == 2)*v(tank2)
+ + (v(trim_read) == 3)*v(tank3) + (v(trim_read) == 4)*v(tank4) + (v(trim_read) == 5)*v(tank5)
+ + (v(trim_read) == 6)*v(tank6) + (v(trim_read) == 7)*v(tank7)
bread trim_read 0 v = 4*(v(trim2) > vdd/2) + 2*(v(trim1) > vdd/2) + (v(trim0) > vdd/2)
routput ioutn 0 1k
vq_plus qoutp 0 0
vq_minus qoutn 0 0
