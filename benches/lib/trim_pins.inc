* trim pins from the parameter trim_code, through 1 kohm
.param trim_bit0={trim_code-2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2)-2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4)}
vtrim0 trim0_drive 0 {vdd*trim_bit0}
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 {vdd*trim_bit1}
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 {vdd*trim_bit2}
rtrim2 trim2_drive trim2 1k
