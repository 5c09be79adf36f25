* tiny pga_arrays of extracted_caps.spice cut after Cw10, before its last two capacitors and the .ends, for tests/test_extracted.py
.subckt pga_arrays outp outn g1p g1n g2p g2n vss
Rw0 outp outp__label0xn0 6.5
Rw1 outn outn__label1xn0 6.5
Cw0 outp__label0xn0 vss 1e-15
Cw1 vss outn__label1xn0 1.1f
Cw2 outp__label0xn0 outn__label1xn0 2e-15
Cw3 outn__label1xt4 outp 3e-16
Cw4 outp__label0xn0 g1p__label2xn0 5e-16
Cw5 g1p__label2xn0 vss 7e-16
Cw6 g1n vss 8e-16
Cw7 g1p g1n__label3xn1 4e-16
Cw8 g2p vss 9e-16
Cw9 g2n__label5xn0 vss 9.5e-16
Cw10 g2n g2p 6e-16
