# CI timing

Measured with `taskset -c 0,1 bash .ci/run` in a fresh clone of commit 1c66552, with the lock copy
beside it, an empty HOME and CI=true. Nothing else ran on the first two cores. Step times are those
printed by pytest and by signoff in the same run.

| Step | Time on 2 cores | Budget |
|---|---|---|
| own tests (`make pytest`, 390 passed and 1 expected failure) | 1 min 49 s | 4 min, with KLayout LVS, the ring and rule checks |
| `signoff run signoff/primitives.toml`, slowest check (spec, four benches at three corners) | 26 s | 8 min |
| `signoff run signoff/te_comparator.toml`, spec (five benches at six corners, 30 offset samples at tt) | 3 min 22 s | 20 min, with the faults |
| `signoff run signoff/te_comparator.toml`, faults input_half_width and tail_quarter_width | 4 min 8 s | |
| `make test` | 10 min 30 s | |
| whole `.ci/run`, with the virtual environment | 10 min 34 s | 45 min |

The pytest figure includes the ngspice runs of the bench, sizing-script and noise tests and the two
runs of the kit's DRC deck in the rule script's tests. The sizing study (`make sizing
SIZING_JOBS=6`, 51 minutes) and the library's release run (`make release`, 57 s on six cores) run
by hand outside CI.
