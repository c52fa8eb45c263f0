trim search stand-in where code 6 has no upper -3 dB point (best valid code 5)
.func centre(code) {1.3e6*(1+0.1*code)}
.func highpass(code) {code == 6}
.func corner(code) {1.845e6}
.func lowpass(code) {0}
.include trim_rlc.inc
