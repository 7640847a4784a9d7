# CI timing

Measured with `taskset -c 0,1 bash .ci/run` in a fresh clone of commit 82fb7e7, with the lock copy
beside it, an empty HOME and CI=true, while the other cores were idle but for short edits. Step
times are those printed by pytest, signoff and CACE in the same run, and the file times of the
virtual environment, the g_m,eff runs and the sign-off reports.

| Step | Time on 2 cores | Budget |
|---|---|---|
| virtual environment made by make (pytest 9.2.0 and CACE 2.13.0 from PyPI) | 12 s | |
| own tests (`make pytest`, 876 passed and 1 expected failure) | 3 min 48 s | 4 min, with KLayout LVS, the ring, dummy and rule checks |
| KLayout LVS, ring, dummy and rule checks and `make gm-eff`, from the file times | 1 min 30 s | |
| `signoff run signoff/primitives.toml`, 22 cells, slowest check (spec, four benches at three corners) | 55 s | 8 min |
| `signoff run signoff/primitives.toml`, whole, from the file times | 1 min 29 s | |
| `signoff run signoff/te_comparator.toml`, spec (five benches at six corners, 30 offset samples at tt and 30 at ff_1v08_125) | 8 min 50 s | 20 min, with the faults |
| `signoff run signoff/te_comparator.toml`, faults input_half_width and tail_quarter_width | 6 min 35 s | |
| `signoff run signoff/dt_comparator.toml`, spec (five benches at six corners, 30 offset samples at tt and 30 at ff_1v08_125) | 8 min 4 s | 10 min |
| `make cace-short` (the delay parameter at tt, 1.2 V, 27 C, three Vcm) and `checks/cace_delay.py` | 14 s | |
| `make test` and whole `.ci/run` | 31 min 23 s | 45 min |

The comparators' runs grew most, by the 30 offset samples at ff, 1.08 V, 125 C that the locked hot
offset rows add to each. The pytest figure includes the ngspice runs of the bench, sizing-script,
noise and g_m,eff tests, the two runs of the kit's DRC deck in the rule script's tests, and the
Magic builds of the dummy check, generator and guard ring tests.

The sizing studies (`make sizing SIZING_JOBS=6`, 51 minutes for the sweep of eight candidates and
68 minutes for the last run of one point, and `make sizing-dt SIZING_JOBS=6`,
4 min 36 s for its final sweep of two candidates, 23 min 51 s for the first sweep of 32), the
library's release run (`make release`, 1 min 50 s for its twenty-two cells with `taskset -c 2-7`
on 423bf7b), the datasheets (`make datasheet
CACE_JOBS=6`, 37 minutes, and `make datasheet-dt CACE_JOBS=6`, 25 min 31 s, each of CACE on six
cores) and the study (`make study`, 58 s on two cores) run by hand outside CI.
