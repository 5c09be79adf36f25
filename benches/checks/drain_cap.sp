* Drain capacitance at outp of one array 2 unit

* The Makefile target drain-cap writes models.spice and unit.spice beside
* this run, one for the schematic netlist and one for the extracted one.
.include models.spice
.include unit.spice

* Bias of the sizing at tt: gates and drains at vcm, source at vcm - VGS
.param vcm = 1.2
.param source = 0.431

vss vss 0 0
vout outp 0 dc vcm ac 1
voutn outn 0 dc vcm
vgp g2p 0 dc vcm
vgn g2n 0 dc vcm
vsource s2 0 dc source
vbn vbn 0 0
ven en 0 0
venb enb 0 1.8

xunit outp outn g2p g2n s2 vbn en enb vss pga_array2_unit

.control
set num_threads=1
ac lin 1 1meg 1meg
let capacitance = -imag(i(vout)) / (2 * pi * 1e6)
print capacitance
op
let side_current = -i(vout)
print side_current
.endc
.end
