* bench source, load, supplies and static pins around the channel
.param trim_code=3 range_high=1 q_phase=-90 ac_i=1 ac_q=1 tone_pos=0 tone_neg=0 f_if=2e6
.param en_low={vdd} en_delay=1u


* supplies and reference
vsupply vdd 0 {vdd}
vsupply33 vdd33 0 {vdd33}
vreference vref_drive 0 1.1
rreference vref_drive vref 1k
ibias_bench vdd ibias 10u

* static pins through 1 kohm with 10 ns edges
ven en_drive 0 pulse({en_low} {vdd} {en_delay} 10n 10n 1 2)
ren en_drive en 1k
vrange range_drive 0 {vdd*range_high}
rrange range_drive range 1k

* mixer model per branch, floating, 2 kohm per pin to a common node, noiseless
rmixer_ip iinp mixer_i 2k noisy=0
rmixer_in iinn mixer_i 2k noisy=0
cmixer_ip iinp 0 1p
cmixer_in iinn 0 1p
rmixer_qp qinp mixer_q 2k noisy=0
rmixer_qn qinn mixer_q 2k noisy=0
cmixer_qp qinp 0 1p
cmixer_qn qinn 0 1p

* quadrature currents, pushed into the p pin and drawn from the n pin
ii_ac iinn iinp dc 0 ac {ac_i} 0
iq_ac qinn qinp dc 0 ac {ac_q} {q_phase}
ii_wanted iinn iinp dc 0 sin(0 {tone_pos} {f_if} 0 0 90)
iq_wanted qinn qinp dc 0 sin(0 {tone_pos} {f_if} 0 0 0)
ii_image iinn iinp dc 0 sin(0 {tone_neg} {f_if} 0 0 90)
iq_image qinn qinp dc 0 sin(0 {tone_neg} {f_if} 0 0 180)

* adc sampling input
cadc_ip ioutp 0 1p
cadc_in ioutn 0 1p
cadc_qp qoutp 0 1p
cadc_qn qoutn 0 1p
