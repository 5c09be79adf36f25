* tiny pga_arrays as extracted with resistance only, for tests/test_extracted.py
.subckt pga_arrays outp outn g1p g1n g2p g2n vss
Rw0 outp outp__label0xn0 6.5
Rw1 outn outn__label1xn0 6.5
.ends pga_arrays
