* tiny extracted netlist of another cell than pga_arrays, for tests/test_extracted.py
.subckt pga_slice outp outn gp gn tg vss
Rw0 outp outp__label0xt0 6.5
.ends pga_slice
