# CI timing

Measured with `taskset -c 0,1 bash .ci/run` in a fresh clone of commit b5c56e0, with the lock copy
beside it, an empty HOME and CI=true. The steps were then timed one by one with `taskset -c 0,1
make TARGET` in the same clone after `make clean`.

| Step | Time on 2 cores | Budget |
|---|---|---|
| build the six primitive cases and the bench deck (`make primitives benches`) | 4 s | 3 min |
| own tests (`make pytest`, 87 passed and 1 expected failure) | 25 s | 4 min, with the next two |
| KLayout LVS of the six cases (`make lvs-klayout`) | 18 s | |
| ring check on every cell (`make ring-check`) | 2 s | |
| `signoff run signoff/primitives.toml` (DRC, LVS, PEX, the MOS array bench at 3 corners, the fault ring_gap) | 22 s | 8 min |
| whole `.ci/run`, with the virtual environment | 1 min 20 s | 45 min |

The pytest figure includes four runs of the kit's `run_lvs.py` (about 6 s each) and the ngspice runs
of the MOS array bench test.
