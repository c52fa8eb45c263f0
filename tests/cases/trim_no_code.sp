trim search stand-in where no code has a band-pass response
.param trim_code=0
.param centre=2e6
.param highpass=1 corner=1e6
.param lowpass=0
.include trim_rlc.inc
