* header of the budget bench tests
.lib tests/cases/budget_devices.lib typ
.temp 27
