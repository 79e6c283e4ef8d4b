budget-check tests: the bench whose inputs the digest covers
.include tests/cases/budget_top.sp
vcc vcc 0 2.5
.control
echo "bw_ghz = 1"
.endc
.end
