# gm/ID slice for the tests

## The slice

`gmid_nfet_01v8_tt.tsv` is a small part of the gm/ID table of `sky130_fd_pr__nfet_01v8` at the `tt` corner. It holds both lengths of 1 um and 2 um, VSB = 0 V and VDS = 0.4, 0.5 and 0.6 V, each with the full VGS sweep from 0 V to 1.8 V in 10 mV steps. The unit tests in `tests/test_gmid.py` read it, so that they run without the full sweep.

The file has the same format as the tables in `build/gmid/`, and `pennant.gmid.load_table` reads it. Its first line names the generator and the command that cut it, and the `source` line names the command that made the full table.

## Columns

Every row is one finger of width 1 um.

| Column | Unit | Meaning |
|---|---|---|
| `vgs`, `vds`, `vsb` | V | bias, as magnitudes for a pfet |
| `l` | um | drawn length |
| `id`, `gm`, `gds`, `gmb` | uA, uS | drain current and small-signal conductances |
| `vth`, `vdsat` | V | threshold and saturation voltage of the model |
| `cgg`, `cgs`, `cgd`, `cdd` | fF | BSIM4 intrinsic capacitances |
| `cgs_overlap`, `cgd_overlap` | fF | overlap and fringe capacitance at the row's VGS and VGS - VDS |
| `capbd` | fF | drain junction of an interior finger as Magic draws it |

## Making it again

You rebuild the full tables first and then cut the slice from them.

    pennant gmid --jobs 4
    pennant gmid --slice tests/cases/gmid_nfet_01v8_tt.tsv --devices nfet_01v8 --corners tt --lengths 1 2 --vds 0.4 0.5 0.6

The test `test_sweep_writes_the_slice_rows` sweeps the 1 um length again and fails if its rows differ from the slice, so you cut a new slice whenever the sweep changes.
