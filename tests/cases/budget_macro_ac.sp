budget-check tests: the bench with the top wires, for the macro's extraction
.include tests/cases/budget_top.sp
.include tests/cases/budget_wires.sp
vcc vcc 0 2.5
.control
echo "bw_ghz = 1"
.endc
.end
