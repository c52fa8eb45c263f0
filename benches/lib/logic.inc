* tune logic through d_cosim, its 32 MHz clock a digital oscillator, tune from the bench
* Every code pin and enable passes a mux that an ac deck turns to static sources. An ac run sees
* the logic's outputs as they were at time zero, and d_cosim can't run a second analysis in one
* ngspice run, so the code that a transient found is run in ac by a second deck.
.param tune_rise=4u tune_fall=46u trim_code=3 clk_stop=1

vtune tune_drive 0 pwl(0 0 {tune_rise} 0 {tune_rise+10n} {vdd} {tune_fall} {vdd} {tune_fall+10n} 0)
rtune tune_drive tune 1k
.include trim_pins.inc

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
* 3 ns edges out of the logic: with the bridges' default of 1 ns, complementary phases switching
* together stopped runs at ss_cold with a timestep too small; every output has the same edge, so
* the phases keep their relative timing
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n
.model tune_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/okefa_tune_cosim.vvp"]

* clk runs at 32 MHz until clk_stop, then at 1 Hz, which stops it for the length of any run; clk
* may stop while tune is low, and a stopped clock leaves the analog time steps to the analog
.model clock d_osc cntl_array=[0 1] freq_array=[1 32meg]
.model sample d_dff
.model invert d_inverter
vclock_run clock_run 0 pwl(0 1 {clk_stop} 1 {clk_stop+1n} 0)
aclock clock_run d_clk clock
aclock_b d_clk d_clk_b invert

* Inputs reach the logic through flip-flops on clk's falling edge, so that d_cosim sees events only
* on the clock's grid. The Icarus shim can't roll back, and events at analog time points that
* ngspice then rejected reached it out of order and stopped runs with a timestep too small.
alogic_in [decision trim2 trim1 trim0 tune en] [a_decision a_trim2 a_trim1 a_trim0 a_tune a_en] logic_in
asample_decision a_decision d_clk_b null null d_decision null sample
asample_trim2 a_trim2 d_clk_b null null d_trim2 null sample
asample_trim1 a_trim1 d_clk_b null null d_trim1 null sample
asample_trim0 a_trim0 d_clk_b null null d_trim0 null sample
asample_tune a_tune d_clk_b null null d_tune null sample
asample_en a_en d_clk_b null null d_en null sample
alogic [d_decision d_trim2 d_trim1 d_trim0 d_tune d_en d_clk]
+ [d_strobe d_dump d_detector_en d_replica_en d_fine_en d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0
+ d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_coarse2 d_coarse1 d_coarse0] tune_logic
* outputs retimed on the falling edge as well, so that the bridges, whose edges the analog sees,
* take events only from XSPICE's own flip-flops, which roll back with a rejected step
aretime_strobe d_strobe d_clk_b null null q_strobe null sample
aretime_dump d_dump d_clk_b null null q_dump null sample
aretime_detector_en d_detector_en d_clk_b null null q_detector_en null sample
aretime_replica_en d_replica_en d_clk_b null null q_replica_en null sample
aretime_fine_en d_fine_en d_clk_b null null q_fine_en null sample
aretime_p7 d_p7 d_clk_b null null q_p7 null sample
aretime_p6 d_p6 d_clk_b null null q_p6 null sample
aretime_p5 d_p5 d_clk_b null null q_p5 null sample
aretime_p4 d_p4 d_clk_b null null q_p4 null sample
aretime_p3 d_p3 d_clk_b null null q_p3 null sample
aretime_p2 d_p2 d_clk_b null null q_p2 null sample
aretime_p1 d_p1 d_clk_b null null q_p1 null sample
aretime_p0 d_p0 d_clk_b null null q_p0 null sample
aretime_fine5 d_fine5 d_clk_b null null q_fine5 null sample
aretime_fine4 d_fine4 d_clk_b null null q_fine4 null sample
aretime_fine3 d_fine3 d_clk_b null null q_fine3 null sample
aretime_fine2 d_fine2 d_clk_b null null q_fine2 null sample
aretime_fine1 d_fine1 d_clk_b null null q_fine1 null sample
aretime_fine0 d_fine0 d_clk_b null null q_fine0 null sample
aretime_coarse2 d_coarse2 d_clk_b null null q_coarse2 null sample
aretime_coarse1 d_coarse1 d_clk_b null null q_coarse1 null sample
aretime_coarse0 d_coarse0 d_clk_b null null q_coarse0 null sample
alogic_out [q_strobe q_dump q_detector_en q_replica_en q_fine_en q_p7 q_p6 q_p5 q_p4 q_p3 q_p2 q_p1 q_p0
+ q_fine5 q_fine4 q_fine3 q_fine2 q_fine1 q_fine0 q_coarse2 q_coarse1 q_coarse0]
+ [strobe dump detector_en logic_replica_en logic_fine_en p7_logic p6_logic p5_logic p4_logic p3_logic p2_logic p1_logic p0_logic
+ logic_fine5 logic_fine4 logic_fine3 logic_fine2 logic_fine1 logic_fine0 logic_coarse2 logic_coarse1 logic_coarse0] logic_out

* static code for an ac run, from static_on, static_code and static_replica of the deck
vstatic static 0 {static_on}
vstatic_code static_code 0 {static_code}
vstatic_replica static_replica 0 {static_replica}
bcoarse2 coarse2 0 v = v(static) > 0.5 ? {vdd}*(floor(v(static_code)/256) - 2*floor(v(static_code)/512)) : v(logic_coarse2)
bcoarse1 coarse1 0 v = v(static) > 0.5 ? {vdd}*(floor(v(static_code)/128) - 2*floor(v(static_code)/256)) : v(logic_coarse1)
bcoarse0 coarse0 0 v = v(static) > 0.5 ? {vdd}*(floor(v(static_code)/64) - 2*floor(v(static_code)/128)) : v(logic_coarse0)
bfine5 fine5 0 v = v(static) > 0.5 ? {vdd}*(floor(v(static_code)/32) - 2*floor(v(static_code)/64)) : v(logic_fine5)
bfine4 fine4 0 v = v(static) > 0.5 ? {vdd}*(floor(v(static_code)/16) - 2*floor(v(static_code)/32)) : v(logic_fine4)
bfine3 fine3 0 v = v(static) > 0.5 ? {vdd}*(floor(v(static_code)/8) - 2*floor(v(static_code)/16)) : v(logic_fine3)
bfine2 fine2 0 v = v(static) > 0.5 ? {vdd}*(floor(v(static_code)/4) - 2*floor(v(static_code)/8)) : v(logic_fine2)
bfine1 fine1 0 v = v(static) > 0.5 ? {vdd}*(floor(v(static_code)/2) - 2*floor(v(static_code)/4)) : v(logic_fine1)
bfine0 fine0 0 v = v(static) > 0.5 ? {vdd}*(v(static_code) - 2*floor(v(static_code)/2)) : v(logic_fine0)
bfine_en fine_en 0 v = v(static) > 0.5 ? {vdd} : v(logic_fine_en)
breplica_en replica_en 0 v = v(static_replica) > 0.5 ? {vdd} : v(logic_replica_en)

* quadrature ac drive of the replica about the phases' mean, from drive_ac and drive_mean of the deck
vp0 p0 p0_logic dc {drive_mean*vdd/2} ac {drive_ac} 0
vp1 p1 p1_logic dc {drive_mean*vdd/2} ac {drive_ac} -45
vp2 p2 p2_logic dc {drive_mean*vdd/2} ac {drive_ac} -90
vp3 p3 p3_logic dc {drive_mean*vdd/2} ac {drive_ac} -135
vp4 p4 p4_logic dc {drive_mean*vdd/2} ac {drive_ac} -180
vp5 p5 p5_logic dc {drive_mean*vdd/2} ac {drive_ac} -225
vp6 p6 p6_logic dc {drive_mean*vdd/2} ac {drive_ac} -270
vp7 p7 p7_logic dc {drive_mean*vdd/2} ac {drive_ac} -315
