* channel under test in servo mode, its code from the tune logic
.include ../../circuits/okefa_filter.spice
.include ../../circuits/okefa_core.spice
.include environment.inc
.include logic.inc

* the reference pin decoupled on the board
creference vref 0 100p

xchan iinp iinn qinp qinn ioutp ioutn qoutp qoutn vdd vdd33 0 vref ibias en range coarse2 coarse1 coarse0
+ fine5 fine4 fine3 fine2 fine1 fine0 fine_en replica_en detector_en
+ p0 p1 p2 p3 p4 p5 p6 p7 dump strobe decision vreg okefa_core
