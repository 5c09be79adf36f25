* tiny pga_arrays as extracted, with outp and outn swapped on its port line, for tests/test_extracted.py
.subckt pga_arrays outn outp g1p g1n vss
Rw0 outp outp__label0xt0 6.5
Rw1 outn outn__label1xt0 6.5
.ends pga_arrays
