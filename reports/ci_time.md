# CI time on two cores

| Commit | Command | Wall time | User CPU | System CPU | Stages |
|---|---|---|---|---|---|
| 5ba3cd6 | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a fresh clone | 14 min 49 s | 26 min 47 s | 1 min 36 s | 9 passed, 0 failed |
| c03322f | the same | 15 min 9 s | 26 min 39 s | 1 min 39 s | 10 passed, 0 failed |
| 1190026 | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a fresh clone | 11 min 24 s | 19 min 35 s | 1 min 19 s | 10 passed, 0 failed |
| a3f9d29 | the same | 11 min 40 s | 19 min 49 s | 1 min 18 s | 11 passed, 0 failed |
| 3d64864 | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a fresh clone | 15 min 25 s | not measured | not measured | 13 passed, 0 failed |
| 0a80e94 | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a fresh clone | 15 min 27 s | 27 min 48 s | 1 min 41 s | 14 passed, 0 failed |
| b6c940e | the same, under `/usr/bin/time -v` | 39 min 17 s | 66 min 18 s | 3 min 51 s | 14 passed, 0 failed |
| 023eec7 | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a fresh clone | 34 min 8 s | not measured | not measured | 14 passed, 0 failed |
| e208dd6 | `HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run` in a fresh clone | 30 min 58 s | 56 min 25 s | 3 min 6 s | 14 passed, 0 failed |
| 72ddd4d | the same | 50 min 50 s | 91 min 51 s | 5 min 31 s | 14 passed, 0 failed |
| 7e4d13a | the same | 55 min 28 s | 99 min 33 s | 5 min 50 s | 14 passed, 0 failed |
| baf9f19 | the same | 49 min 25 s | 87 min 34 s | 5 min 8 s | 17 passed, 0 failed |
| 453981c | the same | 49 min 26 s | 88 min 29 s | 5 min 2 s | 17 passed, 0 failed |

Each run fetched and compiled every crate from an empty cargo home, ran the tests, characterised the CI sample (a21oi_2 in hd and hdll at tt_025C_1v80) with an empty cache, merged lib/, and ran `signoff run` on both configurations, whose faults check rebuilt the cells of both planted faults (249 s at 5ba3cd6, 267 s at c03322f). At 5ba3cd6 the libraries held tt_025C_1v80 only; at c03322f they held all three corners (hdll without ss_n40C_1v44), and the error report was a stage of its own. During both runs a characterisation ran on the other six cores of the machine. At 1190026 every timing group had a grid of its own and hdll held all three corners; the CI sample took fewer transients than at c03322f (3,193 for hd a21oi_2 at tt against 4,235 in the characterisation records), and einvp_8 runs of another branch shared the machine's other six cores. At a3f9d29 the libraries held einvp_8 as well and the three-state check was a stage of its own; other work shared the machine's other six cores. At 3d64864 the libraries held dfrtp_1, and the mapping and constraint checks were stages of their own; the run's wall time was taken from its start and end, not with `time`, and characterisation runs shared the other six cores. At 0a80e94 the CI sample measured its immunity curves too, the noise check was a stage of its own, and the hd sign-off's faults check rebuilt five planted faults (294 s); the machine's other six cores were idle. That leaves about 45 minutes of the hour of Fogline specification section 8.5 for the noise part. At b6c940e the CI sample searched its immunity curves along the load axis (up to 8 loads for each pin and kind), the noise check judged hd a21oi_2 at every load and between loads, and the hd sign-off's faults check took 314 s; both sign-offs said SIGNOFF PASS. A characterisation from an empty cache and noise checks ran on the machine's other six cores (pinned there with taskset) throughout. That leaves about 11 minutes of the 50 of design review C3 for propagation, which will need its own fixed list of arcs. At 023eec7 (two refactors after b6c940e that leave every table as it was) the wall time was taken from the run's start and end, and the same characterisation shared the other six cores for most of it. At e208dd6 the source tree was regrouped by stage, written files were checked as they were read, the cache was keyed by the model files' contents, and the tests held 171 cases; the machine's other six cores were idle for the whole run, and the hd sign-off's faults check took 358 s. At 72ddd4d the CI sample also built propagation of a21oi_2 A1 and B1, both kinds, in both libraries, and the noise check asked for their tables (all four are left out in both libraries, so it judged none). The fresh sample stage ended 31 min 25 s after the start, the noise check took 7 min 21 s, and the hd sign-off 10 min 0 s, its faults check 540 s, because the rebuild of the a21oi_sense fault ran the whole first-set list and so A2's propagation, which no earlier stage had left in the cache. A six-core CI run of the same commit shared the machine (cores 2 to 7) for its first 23 minutes. That is 20 minutes over e208dd6 against the 5 minutes the architecture allots to propagation, and over the plan's 50 minutes. At 7e4d13a the a21oi_sense fault was rebuilt from the CI sample's list, and the noise check also judged the propagation table of hd mux2i_1 A0 (270 figures); the machine's other six cores were idle but for edits and one short build. Stage ends, read every 10 s from the run's output: build and tests at 3 min 32 s, the fresh sample 31 min 43 s, the checks before the noise check 1 min 20 s, the noise check 9 min 2 s, the hd sign-off 8 min 40 s (faults 449 s), the hdll sign-off 1 min 20 s. The run stays inside the 60 minutes of Fogline specification, section 8.5, but the fresh sample's propagation of a21oi_2 A1 and B1 takes about 15 of its minutes (its 74 decks ran 1,756 s on the two workers) against the 5 the architecture allots, and the whole run is over the plan's 50 minutes, with timed paths, the beyond-rail kinds and playback still to come. At baf9f19 the path check (hd and hdll at tt_025C_1v80, the counter and the adder, 5 paths each in ngspice), the twin report written again and compared, and the twin check were stages of their own, and the einvp_8 enable group at hd ff_100C_1v95 was back in the library at 20 by 20. Stage starts, read every 10 s from the run's output: tests at 2 min 40 s after the build began, the fresh sample at 4 min 20 s, the checks from 30 min 23 s, the noise check from 31 min 33 s, the path check from 37 min 53 s (1 min 40 s), the hd sign-off from 39 min 33 s (8 min 31 s, faults 436 s), the hdll sign-off from 48 min 4 s. The fresh sample took about 26 minutes, still about 15 of them propagation; the machine's other six cores ran `make check-paths-all` four times (cores 2 to 7) and edits. The run is within the plan's 50 minutes and the path check within its 6, while propagation stays over its 5. At 453981c the constraint check also bisected recovery and removal of hd dfrtp_1 at tt_025C_1v80 from two clock histories (four decks of 16 transients), the noise check also judged hdll mux2i_1 S at its lightest load, and no propagation table of the fixed list was written, so none was judged. A six-core CI run of the same commit shared the machine (cores 2 to 7) for the first 21 minutes. Stage ends, read every 10 s from the run's output from minute 27 on: the fresh sample at about 28 min 40 s, the constraint check 1 min 50 s, the noise check 7 min 30 s, the path check and the twin stages 1 min 40 s, the hd sign-off 8 min 10 s (faults 434 s), the hdll sign-off 1 min 10 s. The run is within the plan's 50 minutes. The fresh sample's decks did not change since baf9f19, so its propagation stays over its 5 minutes as measured there.
