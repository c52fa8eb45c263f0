trim search stand-in, centre rising with the code (best code 4)
.param trim_code=0
.param centre={1.45e6*(1+0.09*trim_code)}
.param highpass=0 corner=1e6
.param lowpass=0
.include trim_rlc.inc
