trim search stand-in where no code has a band-pass response
.func centre(code) {2e6}
.func highpass(code) {1}
.func corner(code) {1e6}
.func lowpass(code) {0}
.include trim_rlc.inc
