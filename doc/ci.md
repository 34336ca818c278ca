# CI

`.ci/run` builds and judges the default design on a fresh clone. It installs the missing system packages,
prints signoff/pending and calls `make test`, which runs in three stages:

| stage | runs | cores used |
|---|---|---|
| set-up | the virtual environment, the gm/ID tables, the netlists and the layouts of the cdu and the bias cell | one, the tables two |
| sign-off | `signoff run signoff/cddita.toml`, with `make targets` beside it (fast and lean sized, drawn and extracted, the default spec sized alone) | two jobs each, sharing the cores |
| tests | pytest in two streams: test_targets.py, test_default.py and test_peak.py in one, the other files in the other | one each |

The sign-off run comes first because tests/test_default.py reads its report instead of simulating the default
design again (doc/engine.md, section Target sets). make records the hashes of the judged sizes.toml, netlists
and GDS beside the report, and `make test` fails when either the sign-off run or a test fails. `.ci/run`
prints the wall time of each part at the end of every run (build/times.txt, and the seconds of each sign-off
check from report.json). Parts that run side by side share the two cores, so their times overlap.

CI is given 60 minutes on two cores. With the CDU alone it was kept under 25 minutes, so that the bias cell,
the transconductor and the whole block fit (section Budget). With the bias cell it takes 28 minutes.

## Measured runs

Both runs were `env -i PATH=$PATH HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run` on a fresh clone with a copy
of the shared folder beside it, on the 8-core machine of this revision's work. During the first run other work
used cores 0 to 5; during the second the machine was otherwise idle.

| part | 749a2cd, before | ed34a77, after |
|---|---|---|
| set-up and target sets (three sets drawn and extracted, before the tests) | about 170 s, the rest of the run | 35 s, then target sets 258 s beside the sign-off run |
| pytest | 829 s, one stream (536 passed, 2 xfailed) | 424 s and 424 s, two streams side by side (63 passed and 2 xfailed, 503 passed and 1 xfailed) |
| sign-off run | about 640 s (spec 605 s, faults 14 s, drc 8 s, pex 4 s, lvs 1 s) | 739 s (spec 725 s, drc 24 s, pex 17 s, faults 13 s, lvs 2 s), with the target sets beside it |
| whole run | 27 min 15 s | 19 min 59 s |

The bias cell was measured on revision dbddfc6 with `env -i PATH=$PATH HOME=$(mktemp -d) taskset -c 0,1 bash
.ci/run` on a fresh clone, while ngspice runs of the bias cell's study used some of cores 4 to 7. The run before
it is that of revision 33d4b9c, the same command on the otherwise idle machine.

| part | 33d4b9c, before | dbddfc6, with the bias cell | added |
|---|---|---|---|
| set-up | 35 s | 39 s | 4 s |
| target sets fast, lean and the default sized alone | 306 s | 434 s | 128 s |
| sign-off run | 790 s | 1020 s (spec 919 s, faults 101 s, drc 24 s, pex 14 s, lvs 2 s) | 230 s |
| pytest, two streams | 449 s and 450 s | 615 s and 552 s (73 and 624 tests) | 165 s |
| whole run | 21 min 15 s | 27 min 55 s | 6 min 40 s |

A run of revision 02c4ed4 on cores 2 and 3, beside another CI run on cores 0 and 1, took 31 min 56 s, with
pytest streams of 814 s and 815 s.

The sign-off run gains the bias cell's three benches at five corners, its DRC, LVS and extraction and the
no_startup fault (a rebuild and the startup row at five corners). Each sizing of the target sets now sizes the
bias cell and finds the core current at each of the cdu's points (about 30 s on one core), and each target set
draws and extracts the bias cell too. test_targets.py runs the bias cell's benches at three corners in each target
set, and every `signoff sim` of a target set extracts both cells. The two pytest streams share the two cores, and
the first stream's `signoff sim` runs take both while they last: the second stream alone takes 407 s on one core
(pytest on revision 02c4ed4's tree with `taskset -c 4`), against 552 s beside the first.

The 36 min 29 s recorded for 749a2cd when this budget was asked for came from another machine of this kind,
and is not comparable with these runs.

Three runs of the default design were removed from the tests, and nothing they compared was dropped:

| test | ran | now reads |
|---|---|---|
| test_targets.py on the cddita set | cdu_ac, cdu_peak, zin and fvf_loop at four corners on a copy of the default design (125.5 s) | the sign-off run's values at its 22 points (test_default.py) |
| test_predictions.py, mismatch | 40 samples of cdu_ac at tt (108.4 s) | the 40 samples of the sign-off run (test_default.py) |
| test_engine.py, committed sizes | a second sizing of spec/cddita.toml (69.6 s) | the one sizing of `make targets` in build/targets/cddita |

Times in this table are pytest's durations in the run of 749a2cd.

## Cost of a run

Seconds of one run of each bench on the extracted cdu, on one core (`taskset`, median of three), with
ngspice started as signoff starts it. The cdu_ac rows are of this revision's deck, the others of decks that
this revision leaves unchanged. Counts are those of one sign-off run; several rows share each run.

| rows | bench and points | runs | s a run | s, one core |
|---|---|---|---|---|
| cdu_track_p, cdu_track_n, cdu_bw_p, cdu_bw_n, cdu_idd | cdu_ac, five corners | 5 | 3.9 | 20 |
| cdu_track_p_mc, cdu_track_n_mc, cdu_alpha_p_mc, cdu_alpha_n_mc | cdu_ac, tt, 40 samples | 40 | 3.6 | 142 |
| cdu_track_p_ib_high, cdu_track_n_ib_high | cdu_ac, five corners at 1.5 | 5 | 3.5 | 18 |
| cdu_track_p_mc_ib_high, cdu_track_n_mc_ib_high | cdu_ac, ss_hot and ff_hot at 1.5, 40 samples each | 80 | 3.0 | 240 |
| cdu_bw_p_ib_low, cdu_bw_n_ib_low | cdu_ac, ss_cold at 0.6 | 1 | 6.6 | 7 |
| cdu_peak_* | cdu_peak, five corners at 0.6, 1 and 1.5 | 15 | 17.9 | 269 |
| cdu_pm_*, cdu_gain_* | fvf_loop, five corners at 0.6, 1 and 1.5, free and loaded | 30 | 8.5 | 255 |
| zin_rp, zin_rn, zin_rz | zin, five corners | 5 | 4.4 | 22 |
| spec group | | 181 | | 973 |

The cdu_ac seconds come from runs of the old and the new deck in turn, on the netlists that a sign-off run of
this revision's sizes extracted, at tt, ss_hot, ff_cold, ss_cold, ff_hot, tt sample 1 and ss_hot at 1.5
sample 1 (26.2 s against 33.3 s in all, medians of three). The bias-1.5 and ss_cold 0.6 rows are the old deck's
seconds scaled by that ratio. The other benches' seconds are medians of three runs of the decks of a sign-off
run of 749a2cd on a machine that was partly loaded, which spreads repeats by up to 30 %.

Every operating point of every bench needs gmin stepping (the direct Newton solution stops at its 100
iterations), and each `ac` solves the operating point again, so about two thirds of a cdu_ac run and half of a
cdu_peak run are operating points.

### The cdu_ac deck

cdu_ac swept 1 kHz to 100 GHz twice at 50 points a decade (802 points) to read alpha at 100 kHz and a crossing
between 0.1 and 0.4 GHz, and solved a separate operating point only to print idd_ua. It now sweeps 10 kHz to
10 GHz on the same grid (602 points) and reads idd_ua from the operating point that the first `ac` solves
(`option keepopinfo`, plot op2), which is the same computation. Both are in xschem/gen_bench.py.

The old and the new deck were run on the same extracted netlists, those of every one of the 131 cdu_ac runs of
a sign-off run (five corners, bias 1.5 at each, ss_cold at 0.6, and the 120 mismatch samples), with signoff's
own start-up file, which prints idd_ua to 11 digits. All 1441 printed figures were equal in every digit. At the
five corners:

| corner | idd_ua | alpha_p | track_err_p | bw_p_mhz | alpha_n | track_err_n | bw_n_mhz |
|---|---|---|---|---|---|---|---|
| tt | 214.80500898 | 0.9937988 | 0.0062012 | 156.4995 | 0.9917761 | 0.0082239 | 198.4988 |
| ss_hot | 212.81787886 | 0.9880384 | 0.0119616 | 112.6207 | 0.9887558 | 0.0112442 | 132.4702 |
| ff_cold | 217.26871977 | 0.9968859 | 0.0031141 | 200.7659 | 0.9933511 | 0.0066489 | 271.0502 |
| ss_cold | 207.97059093 | 0.9804866 | 0.0195134 | 195.5109 | 0.9839644 | 0.0160356 | 273.7701 |
| ff_hot | 215.89214958 | 0.9924888 | 0.0075112 | 106.6120 | 0.9896812 | 0.0103188 | 122.9505 |

The figures are the same before and after the change in every digit shown. They are those of one extraction;
two sign-off runs of one GDS differ in the fifth or sixth digit of a bandwidth (156.4964, 156.4993 and
156.4995 MHz at tt in three runs), because each run extracts the cell again and orders its nets otherwise.
For that reason the before and after were compared on the same netlists and not by two sign-off runs.

Candidates that were tried and not taken: `option noopiter` (gmin stepping at once) moved idd_ua in its tenth
digit, and KLU moved 39 of 95 figures by up to 3e-6; `option noopac` does nothing for a nonlinear circuit. No
change was found for cdu_peak, whose four dense sweeps are its method, or for fvf_loop.

## Budget

Seconds on two cores, the measured parts from the run of ed34a77 and the rest as estimates. The estimates take
a run on the whole block at 3.5 times the cost of the same run on the cdu, since its netlist is about three
times larger and the solver's fill grows faster than the netlist.

| part | runs | s, two cores | source |
|---|---|---|---|
| set-up | | 35 | measured |
| sign-off run of the cdu: spec group | 181 | 490 to 730 | 973 s on one core; 725 s with the target sets beside it |
| sign-off run: drc, lvs, pex, faults cut_spacing and shorted_output | 2 faults | 56 | measured |
| target sets fast and lean, the default sized alone | 3 sizings, 2 extractions | 258, beside the sign-off run | measured |
| test_targets.py, fast and lean: four `signoff sim` runs each | 2 x 4 corners x 5 benches | 424 with test_default.py and test_peak.py | measured, first stream |
| other tests | 504 tests | 424 | measured, second stream, beside the first |
| cdu total | | 1199 (19 min 59 s) | measured |
| bias cell: startup, gm_track and vag_loop at five corners, DRC, LVS, extraction, the no_startup fault, its sizing in the target sets and the tests of its target sets | 15 + 1 fault | 400 | measured, dbddfc6 against 33d4b9c (section Measured runs); 180 s was estimated |
| transconductor: gm_ac, cmfb_loop and op at five corners, op at 1.32 V hot and with itune at its top, offset 40 samples | 5 + 5 + 9 + 40 | 130 | estimate: 4, 10, 3 and 4 s a run |
| faults halved_tail, undersized_cmfb_sense, swapped_tables, deleted_guard_ring | 4 | 160 | estimate: a rebuild of 20 s, swapped_tables 140 s with its tables and sizing, and the rows each simulates |
| whole block: cdu_track_mc_hot, 80 samples | 80 | 420 | estimate: 3.0 s x 3.5 a sample |
| whole block: vag_pm at five corners and three biases, op and idd at seven points, filter at five corners | 15 + 7 + 5 | 410 | estimate: 30 s a loop run, 10 s an op, 60 s a filter run |
| layout check and the kit's LVS deck on every drawn cell | 4 cells | 120 | estimate |
| tests of the new cells (engine fidelity through extraction, benches) | | 300 | estimate |
| total | | about 3220 (54 min) | the cdu and the bias cell measured (1675 s), the rest estimates |

The bias cell took 400 s against the 180 s it was given, and the total now comes within six minutes of the 60
minutes of CI. The cells to come do not fit unless the cost falls elsewhere first. The largest parts that no
figure needs are the contention of the two pytest streams (the second stream waits about 150 s for a core) and
the extraction of both cells in every `signoff sim` of a target set.

The whole block keeps the CDU's own rows on the cdu cell, at the bias currents that the bias cell gives at each
corner; only the rows that the plan puts on the block run there. Moved to the block at 3.5 times, the CDU's
spec group alone would take about 20 minutes more, which the budget cannot hold. The whole block's rows are
the largest unknown: one whole-block sample is to be timed before any row moves to it, and this table is
renewed with each cell that lands.
