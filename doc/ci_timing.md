# CI timing

Measured with `taskset -c 0,1 bash .ci/run` in a fresh clone of commit e9ee9e0, with the lock copy
beside it, an empty HOME and CI=true. The double-tail datasheet's CACE run used cores 2 to 7 at the
same time. Step times are those printed by pytest, signoff and CACE in the same run, and the file
times of the virtual environment, the g_m,eff runs and the sign-off reports.

| Step | Time on 2 cores | Budget |
|---|---|---|
| virtual environment made by make (pytest 9.2.0 and CACE 2.13.0 from PyPI) | 12 s | |
| own tests (`make pytest`, 802 passed and 1 expected failure) | 2 min 23 s | 4 min, with KLayout LVS, the ring, dummy and rule checks |
| `make gm-eff` (two ngspice runs, the check and the plot) | 10 s | |
| `signoff run signoff/primitives.toml`, slowest check (spec, four benches at three corners) | 28 s | 8 min |
| `signoff run signoff/primitives.toml`, faults ring_gap and dummy_short | 14 s | |
| `signoff run signoff/te_comparator.toml`, spec (five benches at six corners, 30 offset samples at tt) | 4 min 8 s | 20 min, with the faults |
| `signoff run signoff/te_comparator.toml`, faults input_half_width and tail_quarter_width | 4 min 17 s | |
| `signoff run signoff/dt_comparator.toml`, spec (five benches at six corners, 30 offset samples at tt) | 3 min 18 s | 10 min |
| `make cace-short` (the delay parameter at tt, 1.2 V, 27 C, three Vcm) and `checks/cace_delay.py` | 6 s | |
| `make test` and whole `.ci/run` | 15 min 59 s | 45 min |

The gm-eff time is from `make gm-eff` run alone with `taskset -c 0,1` after CI, because the CI log
does not stamp that step. The pytest figure includes the ngspice runs of the bench, sizing-script,
noise and g_m,eff tests, the two runs of the kit's DRC deck in the rule script's tests, and the
Magic builds of the dummy check and guard ring tests.

The sizing studies (`make sizing SIZING_JOBS=6`, 51 minutes, and `make sizing-dt SIZING_JOBS=6`,
4 min 36 s for its final sweep of two candidates, 23 min 51 s for the first sweep of 32), the
library's release run (`make release`, 57 s on six cores), the datasheets (`make datasheet
CACE_JOBS=6`, 37 minutes, and `make datasheet-dt CACE_JOBS=6`, 25 min 31 s, each of CACE on six
cores) and the study (`make study`, 58 s on two cores) run by hand outside CI.
