# Time of .ci/run

The table below gives the wall time of each clean-clone `bash .ci/run` made from 2026-12-23 to 2026-12-25, with an empty `HOME`, on the 8-core machine, read from `time` or from `date` before and after the run, and the `spec` check times that signoff printed. Every run but that of b6a1ea8 ended with exit status 0. `signoff/core.toml` and `signoff/crossings.toml` ended in SIGNOFF PASS every time, and `signoff/mulvira.toml` in SIGNOFF PASS up to d9aa91d and in SIGNOFF OPEN at 45897a6, where the `budget` row judges the split the design was sized from.

| Commit  | Sign-off configurations | Whole run     | crossings spec | mulvira spec | mulvira faults |
|---------|-------------------------|---------------|----------------|--------------|----------------|
| 7609ef4 | one after the other     | 27 min 38 s   | 589 s          | 736 s        | 120 s          |
| bb63b07 | one after the other     | 29 min 23 s   | 644 s          | 790 s        | 123 s          |
| d9aa91d | one after the other     | 32 min 19 s   | 693 s          | 828 s        | 155 s          |
| 8376e4b | side by side            | 29 min 00 s   | 1278 s         | 1377 s       | 122 s          |
| 45897a6 | one after the other     | 27 min 43 s   | 549 s          | 626 s        | 262 s          |
| f02052e | one after the other     | 45 min 59 s   | 998 s          | 1064 s       | 312 s          |
| 2acde8b | one after the other     | 40 min 32 s   | 910 s          | 913 s        | 298 s          |
| 3cf686b | one after the other     | 48 min 37 s   |                |              |                |
| b6a1ea8 | one after the other     | 69 min 0 s    | 1641 s         | 1439 s       | 535 s          |
| 5c2f430 | one after the other     | 36 min 46 s   | 854 s          | 747 s        | 302 s          |

The longest runs are the two-tone `iip3` bench, two 300 ns transients at 5 ps a corner, which took 10 to 11 minutes a corner alone (run of d9aa91d), and the `function` bench, 5.5 minutes a corner. The plan gives each 3 minutes. Side by side the two long configurations took 1499 s of sign-off time against 1521 s one after the other in the run before, while each two-tone run stretched to about 21 minutes (1255 s at most), within 9 minutes of signoff's 30-minute limit for one run. The change was reverted. The three runs one after the other simulated the same decks and differed by up to 4 min 41 s, so the machine's speed varied by more than the change gained. The side-by-side run wrote the same `spec/values.csv` for both configurations as the run of bb63b07.

From 45897a6 the two-tone bench runs its two levels, -40 and -45 dBm a tone, side by side in two processes with the model's block testbenches beside them, and every corner and crossing settled at that first pair. The bench took 4 min at `tt` when run alone (`signoff sim`), against 10 to 11 min for the two levels one after the other before. Its tighter solver tolerance costs about a quarter more Newton iterations a level (`doc/notes/twotone-level.md`). The faults check took longer (262 s against 120 to 155 s), because the divider fault now reruns the `iip3` row, whose `model` bench runs three block testbenches a corner. One run within 30 minutes is not yet taken as the aim met, since three earlier runs of unchanged decks differed by nearly 5 minutes.

From f02052e the two-tone record runs on trapezoidal steps of 6.25 ps in place of gear at 5 ps and saves only `v(rfout)` (`doc/notes/twotone-level.md`). One level at `tt`, two run side by side on an otherwise idle machine, took 436 s against 557 s under the old settings, a cut of about a fifth. The clean-clone run of f02052e was made on 2026-12-24 with a fresh Python environment first on `PATH` that held none of the project's packages, so `make` installed them from `requirements.txt` (about 25 s). It took 45 min 59 s. The machine of that session ran each bench about twice as slowly as the machine of the earlier runs: the two-tone bench at `tt` under the old settings took 8 min 53 s in `signoff sim` against 4 min in the run of 45897a6, and the `function` bench at `tt` took 6 min 41 s against 5.5 min. Only runs on one machine compare, so the cut shows in the per-level times and not against the table's earlier rows. The run of 2acde8b, which changed only records, was made with the machine's own Python, which by then held the packages, and took 40 min 32 s with the same `spec/values.csv` for all three configurations. Both runs stay outside the 30-minute aim, and the `ci-time` row stays open.

The run of 3cf686b, which added only that time to this record, took 48 min 37 s; its check times were not recorded. From b6a1ea8 the block model fits each block at six levels of its own under `reltol=1e-6`, the switch's records settle 30 ns, and the crossings hold a seventh crossing (ff, -40 C, 1.32 V, typical passives) whose two-tone bench runs the model beside it. The model bench at four corners side by side took 6 min in `signoff sim`, against about 2 min before. The clean-clone run of b6a1ea8 took 69 min 0 s. Its faults check failed on the divider fault (`runs/fault-divider.md`, `runs/signoff-mulvira.md`), so it did not end in exit status 0. The `ci-time` row stays open.

CI's budget is CPU time rather than wall time: 150 CPU-minutes aimed and 180 never passed, so that a 2-core machine still lands a run within 120 minutes. The earlier runs above recorded wall time only. The clean-clone run of 5c2f430 on 2026-12-25 was made on an otherwise idle 8-core machine with an empty `HOME` and `/usr/bin/time -v` around the whole `bash .ci/run`. It ended with exit status 0, every configuration in SIGNOFF PASS, and took 36 min 46 s of wall time and 13,877 s of user and 144 s of system time, 233.7 CPU-minutes. That is past the 180 CPU-minutes, and the `ci-time` row stays open.
