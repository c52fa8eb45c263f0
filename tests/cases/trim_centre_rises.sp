trim search stand-in, centre rising with the code (best code 4)
.func centre(code) {1.45e6*(1+0.09*code)}
.func highpass(code) {0}
.func corner(code) {1e6}
.func lowpass(code) {0}
.include trim_rlc.inc
