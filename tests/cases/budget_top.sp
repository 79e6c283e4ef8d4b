* top wiring of the budget-check tests
xcore in outs outp vcc vbt 0 core
xol outp vbt 0 loop
