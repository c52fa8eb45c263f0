trim search stand-in where code 2 is a low-pass whose band reaches DC, centred at 2.01 MHz (best code 2)
.func centre(code) {1.3e6*(1+0.1*code)}
.func highpass(code) {0}
.func corner(code) {4.02e6}
.func lowpass(code) {code == 2}
.include trim_rlc.inc
