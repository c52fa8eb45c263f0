trim search stand-in where code 2 is a low-pass whose band reaches DC, centred at 2.01 MHz (best code 2)
.param trim_code=0
.param centre={1.3e6*(1+0.1*trim_code)}
.param highpass=0 corner=4.02e6
.param lowpass={trim_code == 2}
.include trim_rlc.inc
