# test case written for the gateline tests: the [pga] entry that pennant gateline reads

[pga]
input_pole_factor = 5.0
