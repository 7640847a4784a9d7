# CI timing

Measured with `taskset -c 0,1 bash .ci/run` in a fresh clone of commit 320e685, with the lock copy
beside it, an empty HOME and CI=true. Nothing else ran on the machine. Step times are those
printed by pytest, signoff and CACE in the same run, and the file times of the virtual environment.

| Step | Time on 2 cores | Budget |
|---|---|---|
| virtual environment made by make (pytest 9.2.0 and CACE 2.13.0 from PyPI) | 12 s | |
| own tests (`make pytest`, 690 passed and 1 expected failure) | 2 min 50 s | 4 min, with KLayout LVS, the ring, dummy and rule checks |
| `signoff run signoff/primitives.toml`, slowest check (spec, four benches at three corners) | 37 s | 8 min |
| `signoff run signoff/primitives.toml`, faults ring_gap and dummy_short | 17 s | |
| `signoff run signoff/te_comparator.toml`, spec (five benches at six corners, 30 offset samples at tt) | 4 min 51 s | 20 min, with the faults |
| `signoff run signoff/te_comparator.toml`, faults input_half_width and tail_quarter_width | 5 min 21 s | |
| `make cace-short` (the delay parameter at tt, 1.2 V, 27 C, three Vcm) and `checks/cace_delay.py` | 6 s | |
| `make test` and whole `.ci/run` | 15 min 12 s | 45 min |

The pytest figure includes the ngspice runs of the bench, sizing-script and noise tests, the two
runs of the kit's DRC deck in the rule script's tests, and the Magic builds of the dummy check and
guard ring tests. The CACE tests add about 5 s to it. The same `make test`, run on a fresh clone of
e9743be with an empty HOME and without `.ci/run`, took 16 min 14 s on cores 0 and 1 while the
datasheet's CACE run used cores 2 to 7.

The sizing study (`make sizing SIZING_JOBS=6`, 51 minutes), the library's release run
(`make release`, 57 s on six cores) and the datasheet (`make datasheet CACE_JOBS=6`, 37 minutes
of CACE on six cores for 1,533 simulations) run by hand outside CI.
