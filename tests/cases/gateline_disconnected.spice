* test case written for the gateline tests: the second gate sits on a piece of g1p that no resistor joins to the port
.subckt disconnected g1p d s vss
X0 d g1p__a s vss sky130_fd_pr__nfet_01v8 w=1 l=1
X1 d g1p__c s vss sky130_fd_pr__nfet_01v8 w=1 l=1
Rw0 g1p g1p__a 10
Rw1 g1p__b g1p__c 10
.ends disconnected
