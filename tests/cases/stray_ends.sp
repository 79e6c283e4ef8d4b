* deck with an .ends and no .subckt
r1 in out 100
cw_out out 0 10f
.ends
.end
