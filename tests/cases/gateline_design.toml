# test case written for the gateline tests: the [pga] entries that pennant gateline reads,
# with unequal gate line budgets for the two arrays

[pga]
gate_line_ohm = [7.0, 8.0]
input_pole_factor = 5.0
