* top wires of the budget-check tests
cw_outp outp gnd 5f
cw_vbt vbt gnd 10f
