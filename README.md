# hatchsize

hatchsize sizes current-mode transconductance blocks on the IHP SG13G2 process, using the 1.2 V devices
sg13_lv_nmos and sg13_lv_pmos only. It is proved on one block, a current differencing differential-input
transconductance amplifier (CD-DITA), which is drawn in xschem and KLayout, extracted and signed off at five
process, supply and temperature corners and under mismatch.

## Set-up

The flow needs Python 3.11 or later, xschem, KLayout, ngspice and the IHP SG13G2 PDK under `PDK_ROOT`
(default `/opt/pdk`). The Makefile sets `PDK=ihp-sg13g2` and `KLAYOUT_PATH` itself. Two commands are used:

| command | runs |
|---|---|
| `make` | the main job from source: the gm/ID tables, netlists from the xschem schematics, the layout, and `signoff run signoff/cddita.toml` |
| `make test` | the same tables, netlists and layout, then the same sign-off run with the target sets of `make targets` built beside it, then pytest in two streams (`make pytest`); it fails when either the run or a test fails |
| `make target TARGET=NAME` | build/targets/NAME, a copy of the tracked sources sized from spec/NAME.toml with the root's tables, netlisted, drawn and extracted (`signoff extract signoff/cddita.toml cdu bias`) there |
| `make targets` | `make target` for fast and lean (`TARGETS`), and spec/cddita.toml sized alone in build/targets/cddita (`SIZED`), two at a time (`TARGET_JOBS`) |

Both commands do their own set-up on a fresh clone. Every Python step of the Makefile runs in the virtual
environment .venv (`PYTHON`, default `.venv/bin/python`), which make creates with the first Python 3.11 or later
on the path (`SYSTEM_PYTHON`) and into which it installs this package with its test extras
(`pip install -e '.[test]'`). The install is repeated when pyproject.toml is newer than the stamp
.venv/installed. The gm/ID tables are then built before anything that reads them.

`.ci/run` does what CI does on a fresh machine: it installs the missing system packages, prints
`signoff/pending`, calls `make test` with the Python it found and prints the time of each part. doc/ci.md
gives the budget of a CI run on two cores.

The sign-off run writes its report to build/signoff/cddita, and make records beside it, in judged.sha256, the
hashes of the sizes.toml, netlists and GDS that it judged. tests/test_default.py compares the engine's
predictions for the default design with that run at the points its rows hold, and fails when the report is
missing, was made from other files than the tree's, or lacks a point or a sample. The default design is never
simulated a second time in a CI run.

The package installs the command `hatchsize` in .venv/bin (also `.venv/bin/python -m hatchsize`), which needs
NumPy, SciPy and Matplotlib:

| command | does |
|---|---|
| `hatchsize tables` (`make tables`) | makes tables/CORNER.npz, the gm/ID tables of both devices at each corner of the specification, one ngspice run per corner, once the kit's files and the table deck agree with tables/manifest.toml (`--write-manifest` writes the manifest anew) |
| `hatchsize lookup nmos --corner tt --l 0.5 --vds 0.6 --gm-id 12` | prints the figures of one device at one point (ID/W, gm/ID, fT, gm/gds, VGS, Vdsat, capacitances per width) |
| `hatchsize plot` (`make plot`) | writes build/tables/gm_id.png, gm/ID against ID/W and fT for both devices at every corner |
| `hatchsize size spec/cddita.toml` (`make size`) | sizes the CDU at the bias cell's predicted core current of each point, passing through the layout until its wiring allowance settles, then the bias cell for that CDU, and writes sizes.toml with the predictions of both at every point and every missed and marginal target listed; exits with status 1 only when it cannot size |
| `hatchsize wiring NETLIST` | wiring capacitance of the engine's nets in an extracted cdu, and the series resistance of p and n |
| `hatchsize calibrate REPORT NETLIST` | fits layout/wiring.toml to the wiring report of layout/cdu.py (`klayout -zz -rd wires=REPORT -r layout/cdu.py`) and the extraction of the same layout |
| `hatchsize check SIM` | predictions and verdicts of sizes.toml against the output of `signoff sim` of cdu_ac, cdu_peak, zin and fvf_loop at each point's core bias (`--points`, `--spec`, `--mismatch`, `--netlist`); with `--cell bias`, the bias cell's core current, Gm, supply current, vag and vag loop margin against `signoff sim` of startup, gm_track and vag_loop at tt, ss_hot and ff_hot |
| `python3 -m hatchsize.loop benches/fvf_loop.spice` | the fvf_loop bench's command under `signoff` (`--cell bias` for vag_loop): opens each loop of the cell behind its Tian probe and prints gain, unity-gain frequency and phase margin |
| `hatchsize features FILE...` | peaks and notches of a dense AC sweep written by ngspice wrdata; exits with status 1 when one is narrower than 10 % of its frequency |

doc/tables.md describes the tables and the lookup, doc/engine.md the sizing engine.

`.venv/bin/python -m hatchsize.cdu.handcalc` prints the operating point of the CDU and its hand calculation of
tracking, bandwidth, the FVF window and the gain and phase margin of each loop (`--corner`, `--vdd` and `--temp`
select another point, `--bias` scales every bench current); doc/cdu.md gives the figures.
`.venv/bin/python -m hatchsize.bias.handcalc --corner NAME` runs one operating point of the bias cell's
netlist and prints the engine's model beside it; doc/bias.md gives the figures.

`make crossings` runs the benches at corners outside the locked five (crossed process and passives, and 1.32 V
at 125 C), the cdu's benches at Ib1 of 0.6, 1 and 1.6 times typical (`CROSSING_BIAS`) and the bias cell's
startup and gm_track once each, and `make mc SAMPLES=300` runs the
mismatch rows with more samples than CI does. Neither is part of CI.

## Sign-off

The sign-off command `signoff` is a tool the project needs. It is installed on the machine and is not part of
this repository. It runs the kit's DRC, the Magic extraction and netgen LVS, and simulates every bench on the
extracted netlists at every locked corner. The specification is `signoff/cddita.limits.toml`, an exact copy of
the locked file, and `signoff/cddita.toml` names the cells, netlists, benches and planted faults.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`, with its reason, and the block is not finished.

## Folders

| folder | contents |
|---|---|
| hatchsize/ | the Python package: shared parts at the top and in engine/, one package per cell (cdu/, bias/) and the block's (cddita/, which sets the cdu's bias from the bias cell), doc/engine.md, section Package |
| tables/ | gm/ID tables, one file per corner, made by `hatchsize tables` (built, not committed), and manifest.toml, the SHA-256 of their inputs |
| spec/ | the sizing engine's targets |
| xschem/ | schematic and symbol generators, schematics, symbols, testbenches, xschemrc |
| benches/ | ngspice decks netlisted from the xschem testbenches (built, not committed), and core_ratio.py, the startup bench's post script |
| layout/ | KLayout Python layout generators |
| signoff/ | sign-off configuration, the locked specification, the pending list, the crossing corners |
| doc/ | design notes and the design review table |
| tests/ | pytest tests, tests/faults holds the planted fault patches |
| build/ | netlists, GDS and sign-off runs (built, not committed) |

## Cells

| cell | function | state |
|---|---|---|
| cdu | current differencing unit: two level-shifted NMOS flipped voltage follower current sensors at p and n with lead-lag compensation, output mirrors, a cascoded PMOS mirror to z | sized by the engine (doc/engine.md); schematic, cdu_ac, cdu_peak, zin and fvf_loop benches and layout; its six rows and the project's rows at 0.6 and 1.6 times the typical bias current, four peaking rows and three loop-margin rows, with p and n free and loaded as in a filter, are met on the extracted layout (doc/cdu.md) |
| bias | constant-gm bias core of copies of the transconductor's input device, with start-up, the references of every current of the block and the vag replica FVF | sized by the engine; schematic, startup, gm_track and vag_loop benches and layout; the startup, drift and vag_pm rows are met on the extracted layout (doc/bias.md) |
| ota | fully differential transconductor with common-mode feedback | not built |
| cddita | the three cells above, with guard rings and pins | not built |
