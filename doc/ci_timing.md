# CI timing

Measured with `taskset -c 0,1 bash .ci/run` in a fresh clone of commit 30c98a3, with the lock copy
beside it, an empty HOME and CI=true. During the first minutes a regeneration of the kickback
attempt records ran on the same machine with three ngspice jobs, unpinned, so the figures may read
a little high. Step times are those printed by pytest and by signoff in the same run.

| Step | Time on 2 cores | Budget |
|---|---|---|
| own tests (`make pytest`, 227 passed and 1 expected failure) | 1 min 22 s | 4 min, with KLayout LVS and the ring check |
| `signoff run signoff/primitives.toml`, slowest check (drc) | 11 s | 8 min |
| `signoff run signoff/te_comparator.toml`, spec (five benches at six corners, 30 offset samples at tt) | 3 min 39 s | 20 min, with the faults |
| `signoff run signoff/te_comparator.toml`, faults input_half_width and tail_quarter_width | 4 min 29 s | |
| `make test` | 10 min 4 s | |
| whole `.ci/run`, with the virtual environment | 10 min 9 s | 45 min |

The pytest figure includes the ngspice runs of the bench, sizing-script and noise tests. The sizing
study itself (`make sizing SIZING_JOBS=6`, pinned to the other six cores) runs by hand outside CI
and took 51 minutes.
