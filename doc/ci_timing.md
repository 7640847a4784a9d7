# CI timing

Measured with `taskset -c 0,1 bash .ci/run` in a fresh clone of commit 1764d91, with the lock copy
beside it, an empty HOME and CI=true. Nothing else ran on the machine. Step times are those
printed by pytest and by signoff in the same run.

| Step | Time on 2 cores | Budget |
|---|---|---|
| own tests (`make pytest`, 460 passed and 1 expected failure) | 2 min 44 s | 4 min, with KLayout LVS, the ring, dummy and rule checks |
| `signoff run signoff/primitives.toml`, slowest check (spec, four benches at three corners) | 39 s | 8 min |
| `signoff run signoff/primitives.toml`, faults ring_gap and dummy_short | 16 s | |
| `signoff run signoff/te_comparator.toml`, spec (five benches at six corners, 30 offset samples at tt) | 5 min 0 s | 20 min, with the faults |
| `signoff run signoff/te_comparator.toml`, faults input_half_width and tail_quarter_width | 5 min 57 s | |
| `make test` | 15 min 31 s | |
| whole `.ci/run`, with the virtual environment | 15 min 37 s | 45 min |

The comparator's steps took longer than the 3 min 22 s and 4 min 8 s measured on 1c66552, although
this change does not touch them. `signoff run signoff/te_comparator.toml --only spec` on 0993c09,
the commit before it, took 290 s on the same two cores the same day, so the machine is slower now.
The pytest figure includes the ngspice runs of the bench, sizing-script and noise tests, the two
runs of the kit's DRC deck in the rule script's tests, and the Magic builds of the dummy check and
guard ring tests. The sizing study (`make sizing SIZING_JOBS=6`, 51 minutes) and the library's
release run (`make release`, 57 s on six cores) run by hand outside CI.
