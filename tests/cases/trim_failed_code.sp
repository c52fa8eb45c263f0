trim search stand-in where code 6 has no upper -3 dB point (best valid code 5)
.param trim_code=0
.param centre={1.3e6*(1+0.1*trim_code)}
.param highpass={trim_code == 6}
.param corner=1.845e6
.param lowpass=0
.include trim_rlc.inc
