* channel under test, its code, modes and drive static from the bench
.include ../../circuits/okefa_filter.spice
.include ../../circuits/okefa_core.spice
.include environment.inc
.include trim_pins.inc

.param fine_code=32 fine_on=0 replica_on=0 drive_on=0 drive_ac=0 drive_mean=0 detector_clear=0

xchan iinp iinn qinp qinn ioutp ioutn qoutp qoutn vdd vdd33 0 vref ibias en range trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0 fine_en replica_en detector_en
+ p0 p1 p2 p3 p4 p5 p6 p7 dump strobe decision vreg okefa_core

* fine code and enables, trim mode unless a bench turns them on
vfine5 fine5 0 {vdd*(floor(fine_code/32)-2*floor(fine_code/64))}
vfine4 fine4 0 {vdd*(floor(fine_code/16)-2*floor(fine_code/32))}
vfine3 fine3 0 {vdd*(floor(fine_code/8)-2*floor(fine_code/16))}
vfine2 fine2 0 {vdd*(floor(fine_code/4)-2*floor(fine_code/8))}
vfine1 fine1 0 {vdd*(floor(fine_code/2)-2*floor(fine_code/4))}
vfine0 fine0 0 {vdd*(fine_code-2*floor(fine_code/2))}
vfine_en fine_en 0 {vdd*fine_on}
vreplica_en replica_en 0 {vdd*replica_on}
* detector_clear holds the detector's enable low for the first 20 ns of a transient, as the logic
* does before a search, so that the comparator's set-reset stage starts from its cleared state
vdetector_en detector_en 0 pwl(0 {vdd*replica_on*(1-detector_clear)} 20n {vdd*replica_on})
vdump dump 0 {vdd}
vstrobe strobe 0 0

* replica drive: quadrature ac about the phases' mean (drive_mean 1) for the replica's response, or
* smooth 2 MHz phases with a few ns edges, which set no breakpoints and leave the trim-mode
* transients as fast as before
.param drive_sharpness=50
vp0 p0 p0_wave dc 0 ac {drive_ac} 0
vp1 p1 p1_wave dc 0 ac {drive_ac} -45
vp2 p2 p2_wave dc 0 ac {drive_ac} -90
vp3 p3 p3_wave dc 0 ac {drive_ac} -135
vp4 p4 p4_wave dc 0 ac {drive_ac} -180
vp5 p5 p5_wave dc 0 ac {drive_ac} -225
vp6 p6 p6_wave dc 0 ac {drive_ac} -270
vp7 p7 p7_wave dc 0 ac {drive_ac} -315
bp0 p0_wave 0 v = {vdd*drive_on}*0.5*(1 + tanh({drive_sharpness}*cos(2*pi*{f_if}*time))) + {vdd*drive_mean/2}
bp1 p1_wave 0 v = {vdd*drive_on}*0.5*(1 + tanh({drive_sharpness}*cos(2*pi*{f_if}*time - pi/4))) + {vdd*drive_mean/2}
bp2 p2_wave 0 v = {vdd*drive_on}*0.5*(1 + tanh({drive_sharpness}*cos(2*pi*{f_if}*time - pi/2))) + {vdd*drive_mean/2}
bp3 p3_wave 0 v = {vdd*drive_on}*0.5*(1 + tanh({drive_sharpness}*cos(2*pi*{f_if}*time - 3*pi/4))) + {vdd*drive_mean/2}
bp4 p4_wave 0 v = {vdd*drive_on}*0.5*(1 + tanh({drive_sharpness}*cos(2*pi*{f_if}*time - pi))) + {vdd*drive_mean/2}
bp5 p5_wave 0 v = {vdd*drive_on}*0.5*(1 + tanh({drive_sharpness}*cos(2*pi*{f_if}*time - 5*pi/4))) + {vdd*drive_mean/2}
bp6 p6_wave 0 v = {vdd*drive_on}*0.5*(1 + tanh({drive_sharpness}*cos(2*pi*{f_if}*time - 3*pi/2))) + {vdd*drive_mean/2}
bp7 p7_wave 0 v = {vdd*drive_on}*0.5*(1 + tanh({drive_sharpness}*cos(2*pi*{f_if}*time - 7*pi/4))) + {vdd*drive_mean/2}
