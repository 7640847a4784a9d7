# CI timing

Measured with `taskset -c 0,1 bash .ci/run` in a fresh clone of commit edb94ca, with the lock copy
beside it, an empty HOME and CI=true. Nothing else ran on the machine. Step times are those printed
by pytest and by signoff in the same run.

| Step | Time on 2 cores | Budget |
|---|---|---|
| own tests (`make pytest`, 256 passed and 1 expected failure) | 1 min 34 s | 4 min, with KLayout LVS and the ring check |
| `signoff run signoff/primitives.toml`, slowest check (drc) | 11 s | 8 min |
| `signoff run signoff/te_comparator.toml`, spec (five benches at six corners, 30 offset samples at tt) | 3 min 37 s | 20 min, with the faults |
| `signoff run signoff/te_comparator.toml`, faults input_half_width and tail_quarter_width | 4 min 12 s | |
| `make test` | 9 min 57 s | |
| whole `.ci/run`, with the virtual environment | 10 min 4 s | 45 min |

The pytest figure includes the ngspice runs of the bench, sizing-script and noise tests. The sizing
study itself (`make sizing SIZING_JOBS=6`, pinned to the other six cores) runs by hand outside CI
and took 51 minutes.
