trim search stand-in, centre falling with the code (best code 3)
.param trim_code=0
.param centre={2.9e6/(1+0.14*trim_code)}
.param highpass=0 corner=1e6
.param lowpass=0
.include trim_rlc.inc
