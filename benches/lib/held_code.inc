* the code the logic holds at the end of the transient
let last = length(v(vdd)) - 1
let code = 256*(v(logic_coarse2)[last] gt half) + 128*(v(logic_coarse1)[last] gt half) + 64*(v(logic_coarse0)[last] gt half)
let code = code + 32*(v(logic_fine5)[last] gt half) + 16*(v(logic_fine4)[last] gt half) + 8*(v(logic_fine3)[last] gt half)
let code = code + 4*(v(logic_fine2)[last] gt half) + 2*(v(logic_fine1)[last] gt half) + (v(logic_fine0)[last] gt half)
echo "code = $&code"
