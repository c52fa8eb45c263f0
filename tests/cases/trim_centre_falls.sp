trim search stand-in, centre falling with the code (best code 3)
.func centre(code) {2.9e6/(1+0.14*code)}
.func highpass(code) {0}
.func corner(code) {1e6}
.func lowpass(code) {0}
.include trim_rlc.inc
