* the code the logic holds at the end of the transient
let last = length(v(vdd)) - 1
let code = 256*(v(logic_coarse2)[last] > half) + 128*(v(logic_coarse1)[last] > half) + 64*(v(logic_coarse0)[last] > half)
let code = code + 32*(v(logic_fine5)[last] > half) + 16*(v(logic_fine4)[last] > half) + 8*(v(logic_fine3)[last] > half)
let code = code + 4*(v(logic_fine2)[last] > half) + 2*(v(logic_fine1)[last] > half) + (v(logic_fine0)[last] > half)
echo "code = $&code"
