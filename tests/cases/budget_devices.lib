* devices of the budget tests
.lib typ
.subckt npn c b e s
.ends npn
.subckt res a b s r=1
.ends res
.subckt nmos d g s b
.ends nmos
.endl typ
