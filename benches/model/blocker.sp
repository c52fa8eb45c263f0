okefa model channel with the wanted tone at +2 MHz, alone and beside a blocker 30 dB stronger
.include ../lib/channel.inc
.param blocker=0 blocker_mhz=7
ii_blocker iinn iinp dc 0 sin(0 {blocker} {abs(blocker_mhz)*1e6} 0 0 90)
iq_blocker qinn qinp dc 0 sin(0 {blocker*sgn(blocker_mhz)} {abs(blocker_mhz)*1e6} 0 0 0)
.save v(ioutp) v(ioutn) v(qoutp) v(qoutn)
.include ../lib/trim_search.inc

.control
* levels as variables, because a vector stays behind in the plot of the analysis that made it
let level = 1e-6
set wanted_level = "$&level"
let level = level*10^(30/20)
set blocker_level = "$&level"
echo "blocker wanted $wanted_level blocker $blocker_level"

* 10 us to settle and 100 us taken, for bins of 10 kHz
alterparam tone_pos = $wanted_level
reset
tran 2n 110.05u 10u 2n
write blocker_none.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)

* a blocker at a negative offset has its Q inverted
alterparam blocker = $blocker_level
foreach offset 7 12 -3 -8
  alterparam blocker_mhz = $offset
  reset
  tran 2n 110.05u 10u 2n
  write blocker_{$offset}.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
end
.endc
.end
