# Sizing engine

`hatchsize size spec/cddita.toml` sizes the CDU from the engine's targets and the gm/ID tables, and writes
sizes.toml, which the schematic generator and the layout script read. The engine is analytical: it designs each
device group at a chosen gm/ID and length, solves the operating point of the cell at every corner point from the
tables, and predicts tracking, mismatch, bandwidth, peaking, terminal resistances, node voltages, supply current
and the gain and phase margin of each loop from a nodal model of the whole cell. Nothing is simulated in the loop.
The wiring of the model comes from the layout that the sizes draw (section Wiring allowance).

## Package

The engine's code is split into parts that every cell shares and one package per cell. A cell package imports
shared parts and the cells it contains (named in a CONTAINS tuple of its `__init__.py`), never a sibling,
and no shared part imports a cell. The command line (hatchsize.cli) is the one module that picks a cell.
tests/test_imports.py reads the imports of every module with Python's ast and fails on either kind of import
and on a module it cannot parse.

| module | contents |
|---|---|
| hatchsize.network | the nodal solver (`Network`), device capacitances, the drain's share of the gate charge, bandwidth, peaking and the loop margin of a loop-gain function |
| hatchsize.fvf | the flipped voltage follower with its level shift and lead-lag network: first-order terms, the window of node B and its loop as a nodal network |
| hatchsize.resistor | the kit's rppd resistor at a resistor corner and temperature, and the drawn length for a resistance |
| hatchsize.engine | spec reading, sign-off rows, the Cell and Target tables, the sizes file's values and miss lists |
| hatchsize.engine.devices | device figures from the gm/ID tables in the form of the models, whole-finger sizing, mismatch of a device |
| hatchsize.engine.check | predictions against the benches and the sign-off run, by the rules of a cell's table |
| hatchsize.engine.wiring | the wiring allowance from a cell's layout report, and its calibration |
| hatchsize.cdu | the CDU's table (CELL): wired nets, input paths, benches, compared figures, tolerances and targets |
| hatchsize.cdu.model | the CDU's small-signal model: the whole cell, its paths, the FVF and booster loops, the first-order estimates |
| hatchsize.cdu.size | the CDU's sizing: device groups, operating points from the tables, predictions, the search and sizes.toml |
| hatchsize.cdu.handcalc | the hand calculation from one ngspice operating point, `python3 -m hatchsize.cdu.handcalc` |
| hatchsize.bias.model | the bias cell's operating point from the tables at one point (the beta multiplier's current, its mirror outputs, the input device's gm, vag, the supply current) and the vag replica's loop |
| hatchsize.bias.size | the bias cell's sizing: the input device for its gm, the core resistor, mirror ratios, the vag divider and the lead-lag network, the predictions at every corner and crossing, and its section of sizes.toml |
| hatchsize.bias.check | the bias cell's predictions against its extracted benches, `hatchsize check --cell bias` |
| hatchsize.bias.handcalc | the model beside one ngspice operating point of the bias cell, `python3 -m hatchsize.bias.handcalc` |
| hatchsize.cddita.size | the block's cells as they set one another: the cdu's bias current at each point from the bias cell's predicted core current |

The transconductor comes as hatchsize.ota in the same shape. Up to revision
7b5e093 the solver and the CDU's models were hatchsize.handcalc and the sizing hatchsize.engine.cdu. The move
changed no figure. On revision 33d4b9c the default, fast and lean specs sized to files identical to those of
revision 7b5e093 but for the generator's module name in the first line (`make target TARGET=NAME
TARGET_STEPS=size` on both revisions).

## Targets

spec/cddita.toml holds the targets, the points at which they are checked, the search ranges, the first pass's
wiring allowance and the design choices of each device group. It also names the sign-off configuration
(rows = "signoff/cddita.toml"), and every row there, or in the limits file it includes, that bounds a figure of
cdu_ac, cdu_peak or fvf_loop adds its corners and biases to the points at which the engine checks the
corresponding target. A row without corners covers every locked corner, and one without a bias the benches'
own bias of 1.

| target | value | checked at |
|---|---|---|
| tracking, &#124;1 - alpha&#124; + 3 sigma of alpha | at most 0.04, each path | every point at its core bias, every locked corner at 1.6 times typical, and the points of the cdu_track rows (every corner at bias 1 and 1.6) |
| bandwidth of each path | at least 150 MHz | every point at its core bias, and the points of the cdu_bw rows (every corner at bias 1, ss_cold at 0.6) |
| peaking of each path, free and with 350 fF on p and n | at most 3 dB | every point at its core bias, and the points of the cdu_peak rows (every corner at 0.6, 1 and 1.6) |
| supply current of the cell | at most 215 uA | tt, bias 1 |
| phase margin of each FVF loop free and loaded by 350 fF, and of the booster loop | at least 48 degrees | every point at its core bias, and every locked corner and both crossings of process and passives at 0.6, 1 and 1.6 times typical (the points of [cdu.loop] and of the cdu_pm rows) |
| window margin of node B, both edges | at least 15 mV | every point at its core bias |
| margin of node A under its PMOS source's Vdsat | at least 0 | every point at its core bias |
| vag under the transconductor's headroom ceiling | vdd - VSG(input pair) - 0.2 V | ss_cold, typical tail current |

The supply target is the CDU's part of the typical budget, beside 84 uA for the transconductor tail, 20 uA for
the CMFB, 30 uA for the bias core and 15 uA for the vag replica (architecture, First-cut budgets). It was 196 uA
of a 345 uA budget, and is 215 uA since the followers carry 2 Ib1 each (doc/cdu.md, section Loop
compensation), which puts the block at about 364 uA typical and its ff_hot point, at 1.5 times typical, near
the plan's 540 uA design target. The locked idd row allows 600 uA.

The loop target keeps 3 degrees over the rows' 45, and the bandwidth target 50 % over the rows' 100 MHz.

The points are the five locked corners, 1.32 V at 125 C with slow and with fast transistors, and two crossings
of process and passives, which use the tables of the locked corner of the same process and temperature. Each
runs at the current that the bias cell's constant-gm core gives there by the engine's own prediction, in units
of the typical Ib1 (hatchsize.cddita.size takes the bias cell's core current at each point over its value at tt;
the spec gives no bias of its own). The rows at other currents are held at 0.6 and 1.6 times typical, which
span the 0.71 to 1.49 that the core gives over the corners and crossings; a point outside that span is listed
as a miss of the bias cell. Up to revision 33d4b9c the spec fixed the core bias at 0.6, 1.1 and 1.5 times
typical and the rows' at 0.6 and 1.5. The two crossings are where the lead-lag resistor moves most against the
transistors (section Model): fast transistors with slow resistors at -40 C and slow transistors with fast
resistors at 125 C, both at 1.32 V. The loops are held there at 0.6, 1 and 1.6 times typical, as at the locked
corners (loop = true in the spec file), since `make crossings` runs those biases at every crossing.

| point | process | resistors | vdd (V) | temp (C) | core bias |
|---|---|---|---|---|---|
| tt | tt | typical | 1.2 | 27 | 1.0 |
| ss_hot | ss | slow | 1.08 | 125 | 1.09 |
| ff_cold | ff | fast | 1.32 | -40 | 0.96 |
| ss_cold | ss | slow | 1.08 | -40 | 0.713 |
| ff_hot | ff | fast | 1.08 | 125 | 1.48 |
| ss_hot_1v32 | ss | slow | 1.32 | 125 | 1.1 |
| ff_hot_1v32 | ff | fast | 1.32 | 125 | 1.49 |
| ff_wcs_cold_1v32 | ff | slow | 1.32 | -40 | 0.716 |
| ss_bcs_hot_1v32 | ss | fast | 1.32 | 125 | 1.46 |

The core bias column is the engine's prediction for the sizes.toml of revision 02c4ed4, rounded (the bias of each
core entry of [[cdu.prediction]] holds it to four digits).

## Verdicts

Each target at each point is met, missed or marginal. A prediction within the engine's tolerance of its bound,
on either side, is marginal. The tolerances are those to which `hatchsize check` holds the predictions against
the benches on the extracted cell, so the verdict of every target that is not marginal must agree with the
benches' (section Target sets).

| figure | tolerance |
|---|---|
| 1 - alpha | the larger of 25 % and 0.002 (with a quarter of 3 sigma added for the tracking target) |
| bandwidth | 15 % |
| peaking | 1 dB |
| phase margin | 10 degrees |
| loop gain at 100 kHz | 1.5 dB (compared, not a target) |
| supply current | 5 % |
| rp, rn, rz and sigma of alpha | 25 % (compared, not targets) |
| window margins and the headroom ceiling | 10 mV |

sizes.toml lists the missed and the marginal targets, each with its point, prediction and bound, under [cdu],
and names them again in each prediction (missed and marginal). `hatchsize size` prints both lists and exits with
status 0 once sizes.toml is written. It exits with status 1 only when it cannot size: a missing or garbled spec,
table, sign-off configuration or layout report, no operating point of the probe design, or a layout generator
that fails. The misses reach signoff/pending and `hatchsize check`, not the exit status.

## Sizing

Every device is built from fingers of 2 um, the width of the tables (doc/tables.md, section Unit finger). Each
group has a length and a gm/ID at tt from the spec file, and its width is the group's current over the ID/W that
the table gives at that gm/ID, rounded to whole fingers. The groups and their currents follow the circuit of
doc/cdu.md.

| group | devices | current | L (um) | gm/ID (1/V) |
|---|---|---|---|---|
| source | mpr, and 4 and 2 times its fingers in mpp, mpn and mpt | Ib1 | 2 | 12.7 |
| common_gate | m1p, m1n | 4 Ib1 | 0.5 | 22 |
| shunt | m2p, m3p, m5n, m4n | 4 Ib1 | 1.5 | 12 |
| follower | mfp, mfn | 2 Ib1 (follower_ratio) | 0.5 | 28 |
| diode | mbl, mbo, mvs, and the sinks msp, msn (follower_ratio copies each) | Ib1 | 3 | 7 |
| booster | mba, mbb | Ib1 | 0.5 | 17 |
| cascode | m9 | 4 Ib1 | 0.3 | 22 |
| mirror | m7, m8 | 4 Ib1 | 0.75 | 10 |
| mirror_cascode | m7c, m8c | 4 Ib1 | 0.3 | 13.5 |

Three parts are sized by rule rather than by gm/ID. The cascode bias diode mvc is one finger whose length puts
its VSG at Ib1 in the middle of the range the output mirror allows at tt, between VSG(m7c) + Vdsat(m7) and
VSG(m7) + VSG(m7c) - Vdsat(m7c). The lead-lag network is sized for the loops, last.

The lead-lag network is chosen at the Ib1 and vag that the rest of the search settles on. Its resistors rcp
and rcn take the rppd lengths of a grid from 1 to 8 kOhm in steps of 250 Ohm (typical model of
hatchsize.resistor), and its capacitors mcp and mcn whole 4 um long fingers of the grid 95 to 570 fF at node A.
For each pair the engine takes the least phase margin of the two FVF loops over the loop points (every locked
corner and both crossings at 0.6, 1 and 1.5 times typical, p and n free and loaded by 350 fF) from the nodal loop model, and the
least bandwidth of the two paths at the core bias from the nodal model of the whole cell. Of the pairs that
meet the loop target it takes the widest; where none does, the one with the largest margin, and the loop
target is a miss at its worst point. The network carries no current, so the operating points are found once
and only the resistance and the gate capacitance at node A change between pairs. A pair is dropped at its first
loop under the target, and the loop that dropped the last pair is tried first; only a pair that holds every loop
is given its bandwidth, and where none holds, every pair's least margin is found in full. Before the network is
chosen, the search over Ib1 judges every target but the loops and the peaking, which follow the network.

vag is set by two needs. Node B follows vag while node A hardly moves, so the margin of node B over Vdsat(M2)
rises and its margin under node A less Vdsat(M1) falls about one for one as vag rises, and the window is best
used with node B in its middle at the worst points. The transconductor's PMOS input pair sits on vag with its
sources VSG higher, and its cascoded tail needs about 0.2 V under vdd at ss_cold (architecture, First-cut
budgets), which puts a ceiling on vag. The engine takes the vag on its 10 mV grid, at or under that ceiling,
whose nearer window edge is farthest at every point, the lower of two equal ones. The ceiling comes from the
input device of [cdu.headroom] in the spec file (L = 0.26 um at gm/ID 12 at tt), looked up at ss_cold at its
typical current density with its drain on vag, and sizes.toml records it with the VSG it found. A vag above
the ceiling is a miss. Ib1 is the least value on its 0.25 uA grid that meets every target, within the supply
target.

The rule was first the lowest vag that kept 15 mV on both edges, and gave 0.27 V. It replaced the centred
rule after the centred vag of 0.28 V read 4.3 dB (p) and 4.7 dB (n) of peaking at ss_cold with bias 1 in the
sign-off run, which broke the row cdu_peak. That reading was a resonance of the benches' own z hold at
525 MHz, not of the cell (doc/cdu.md, section Testbenches; design review, finding 18), so the centred rule
stands. With the operating point of this revision, which solves the booster's balance for d3, the engine
takes 0.29 V, with least margins of 44.2 mV (lower edge) and 38.2 mV (upper edge) at ff_hot_1v32, and the
ceiling is 0.302 V (VSG 0.578 V) (sizes.toml of this revision, section [[cdu.fvf]]). Where no Ib1 in the
supply target meets every target, the engine keeps the largest and lists its misses.

Both topologies are sized this way. The plain FVF is taken where it meets every target, the level-shifted FVF
where it does, and otherwise the topology without a miss of the window, the headroom or an operating point,
the smaller largest miss first. The plain FVF may run its shunt devices in the linear region, since both devices
of each mirror pair see equal drain voltages (d3 is held at p and z at node B), but its common-gate device must
stay saturated.

## Model

The operating point of each point is found by sweeping the node voltages of the cell and its bench bias until
they move by less than 0.1 mV: the Ib1 diode, vb from the diode copy of M1 on vag, the booster tail, each
sensor's node A, node B and shunt gate, the cascode bias, and the output mirror's nodes x, xc and zc. Three
parts are solved within each sweep, since a plain update swings:

| part | solved for | condition |
|---|---|---|
| booster load | bl | mbl and its copy mbo (at g9) together sink the tail of mpt |
| booster pair | d3 | mbb carries what mbo sinks at g9, which sits VGS(m9) above d3 at the current of m3p |
| output mirror diode | xc and x | VSG(m7c) above vc meets xc, with m7 at the current of m3p |

d3 is therefore not taken at p: at tt the booster leaves it 5.1 mV under p, as the schematic bench does
(doc/cdu.md, section Hand calculation), and m3p is looked up at its own VDS. z is held at node B, as the bench
holds it at its replica's. Each device is looked up in the tables at its own VDS, VSB and current, with the
capacitances of its finger count. A PMOS bulk-source voltage up to 0.1 V beyond the last table point (0.6 V) is
taken at 0.6 V and a slightly negative one at zero, and both are listed with the point. A settled VDS under the
first table point (40 mV) fails the point. Operating points are kept by the cell's sizes without its lead-lag
network, which carries no current, so the passes and the network search reuse them.

The lead-lag resistor is taken at each point's resistor corner and temperature: the kit's rppd sheet resistance
of 260, 234 and 286 Ohm per square at the typical, fast and slow corners (cornerRES.lib), with the temperature
coefficients of its body (170 ppm/K and 0.4 ppm/K2) and of its ends (-950 ppm/K) about 27 C (resistors_mod.lib,
res_rppd). The 3.75 kOhm network of this revision is thus 4.18 kOhm at ss_hot, 3.37 kOhm at ff_cold and 4.08 kOhm
at the crossing ff_wcs_cold_1v32; the expression agrees with the kit's model in ngspice within 0.01 %
(tests/test_handcalc.py at five corners and temperatures).

The figures of the paths come from a nodal model of the whole cell (hatchsize.cdu.model.cell_network): every
device of the cell at its own point with gm, gmb, gds, its gate, drain and source capacitances and the drain's
share of the gate charge (doc/cdu.md, section Loop gains), the lead-lag networks, the bench's vb diode, the
wiring capacitance on p, n, ap, an, gp, gn and x, and the wiring resistance from each input pin to node B. It is
driven as the benches drive the cell: a current into p or n with z held, for alpha (at 100 kHz), the -3 dB
frequency and the peaking over 20 MHz to 2 GHz, free and with 350 fF on both inputs (cdu_ac and cdu_peak), the
voltage at the pin for rp and rn, and a voltage at z with p and n open for rz (zin). Against the benches on the
schematic netlist, without wiring, the model agrees within 2.5 % on 1 - alpha, 5.5 % on bandwidth, 0.33 dB
on peaking and 0.5 % on rp, rn, rz and the supply current at tt, ss_hot, ff_hot and ss_cold at their core bias
(the benches of tests/test_model.py on this revision, which holds the model to the tolerances of section
Verdicts and the bandwidth to 15 %).

The loop gains come from the nodal models of doc/cdu.md (section Loop gains), opened where the fvf_loop bench
opens each loop, with the same wiring allowance. sizes.toml gives at the core points and at every point where a
loop is checked the gain at 100 kHz and the phase margin of each loop free, and the margins of the FVF loops
with 350 fF on p and n (gain_p_db, pm_p_deg, pm_p_loaded_deg, and likewise n and boost).

Sigma of alpha is the spread of the gm ratio of each mirror pair, from the kit's mismatch parameters
(sg13g2_moslv_mismatch.lib: 3.9 mV um and 2.2 mV um of threshold, 0.5 % um and 0.33 % um of mobility factor,
2 nm of length, each one sigma per device):

    sigma(gm)/gm = sqrt((k gm/ID sigma_VT)^2 + sigma_beta^2 + (sigma_L/L)^2),  k = d ln gm / d ln ID

with k read from the tables at the device's point. The p path adds m2p and m3p and m7 and m8, the n path m5n and
m4n.

## Wiring allowance

The allowance follows the layout that the sizes draw. layout/cdu.py, run with `-rd wires=REPORT`, reports for
every net the area and perimeter of the shapes it draws on GatPoly, Metal1, Metal2 and Metal3 (not the PCells'
insides), the part of that perimeter within 0.8 um of another net on the same layer (facing), the cut counts,
and for every port the resistance from the pin to each device terminal along the drawn path, from the kit's
sheet and cut resistances (Metal1 0.110, Metal2 and Metal3 0.088 and GatPoly 7 Ohm per square, Via1 and Via2
9 Ohm and Cont 15 Ohm per cut, as the kit's Magic technology file gives them). The engine turns a report into
capacitance and resistance with layout/wiring.toml, a calibration written once by `hatchsize calibrate` against
the extraction of the default layout: a coefficient for the perimeter and the facing length of each layer,
chosen among twelve forms by the least leave-one-out error over the 20 extracted nets other than vss (9.5 %
rms), and a scale of 1.003 on the drawn resistance. The series resistance of p is taken to the drain of m2p,
that of n to the drain of m5n.

`hatchsize size` iterates. The first pass takes the allowance of [cdu.wiring] in the spec file. After each pass
the engine draws the layout of its sizes in a temporary folder, reads its report, and sizes again with that
report's allowance, until no net moves by more than the larger of 2 fF and 3 % and no series resistance by
more than 2 Ohm; sizes.toml records the allowance that its predictions used and the number of passes
(wiring_passes). Four passes at most are run, and an allowance that has not settled by then is listed as a
miss. Each of the three target sets settled in two passes on this revision (the second pass moved nothing),
at about 2 minutes on one core each (make target, this revision).

The calibration was held against two layouts it was not fitted on, sizes scaled by 1.5 and by 2/3
(tests/test_wiring.py, within 15 % on every net of the model there), and against the extracted cells of the
three target sets (tests/test_targets.py, within 25 %). The fit is statistical: Metal1 perimeter stands in for
the PCells' stripes and for crossings, and the 0.8 um reach was chosen with the scaled layouts in view.

## Results

`hatchsize size spec/cddita.toml` on this revision takes the level-shifted FVF at Ib1 = 9 uA and vag = 0.29 V
after two passes, and draws 214.8 uA at tt. The plain FVF leaves M1 in the linear region at ss_hot, ff_hot and
both 1.32 V hot points at Ib1 = 10.5 uA, the most its supply target allows, at whatever vag. The lead-lag
network is 3.75 kOhm (rppd 0.5/7.11 um) and three capacitor fingers (about 285 fF), with a least loop margin of
48.9 degrees in the model (p loop, ff_wcs_cold_1v32, bias 1.5, loaded). The network was 2.25 kOhm with the
first-order bandwidth model of revision 77a8b4f; the whole-cell model reads each network's bandwidth closer to
the bench and takes a larger resistor, and the crossing with slow resistors holds it at 3.75 kOhm, where
4.75 kOhm would have been taken without it (section Model; doc/cdu.md, section Crossings).

The default targets are not all met. The misses of sizes.toml:

| target | points | predicted | target |
|---|---|---|---|
| tracking, p | ss_cold at bias 0.6, 1 and 1.5 | 0.0562, 0.0547, 0.0618 | 0.04 |
| tracking, n | ss_cold at bias 0.6, 1 and 1.5 | 0.0483, 0.0452, 0.0508 | 0.04 |
| bw_p | ss_hot, ss_cold, ff_hot, the three 1.32 V hot points, and ss_hot and ff_hot at bias 1 | 108.1 (ff_hot, bias 1) to 137.8 MHz (ff_hot_1v32) | 150 MHz |
| bw_n | ss_hot, ss_bcs_hot_1v32, and ss_hot and ff_hot at bias 1 | 129.7 (ff_hot, bias 1) to 149.5 MHz (ss_hot) | 150 MHz |

At ss_cold the mirror devices run near weak inversion, where k gm/ID is largest, and sigma of alpha is about
1.5 %; the bench on the extracted cell reads |1 - alpha_p| at 0.0123 there, so the miss is the target's 3
sigma. The rows hold 100 MHz, which the model and the bench (section Target sets) both keep at every compared
point.

## Target sets

Two target sets of the project stand beside the default. spec/fast.toml asks for 200 MHz in each path with
300 uA for the cell, and spec/lean.toml for 100 MHz and a tracking figure of 0.05 with 160 uA; their other
targets and every design choice are those of the default. `make targets` sizes each set in build/targets/NAME, a
copy of the tracked tree, draws and extracts it there (`signoff extract`), and tests/test_targets.py runs
cdu_ac, cdu_peak, zin and fvf_loop on the extracted cell at tt, ss_hot, ff_hot and ss_cold at each point's core
bias (`signoff sim` in the copy) and compares every prediction and verdict as `hatchsize check` does.

The default design is not simulated again for this. `make test` runs the sign-off run first, and
tests/test_default.py reads its values (build/signoff/cddita/spec/values.csv beside report.json) at every point
that its rows hold: each locked corner at bias 1 for all four benches, cdu_peak and fvf_loop at 0.6 and 1.5 at
every corner, cdu_ac at 1.5 at every corner and at 0.6 at ss_cold, and the 40 mismatch samples of cdu_ac at tt.
The engine predicts at each of those points, since they are the points of the rows (section Targets).
Stretch rows of signoff/cddita.toml print the figures that no row bounds at points the rows already run, so
that they cost no run: the supply current (cdu_idd), alpha of each sample at tt (cdu_alpha_p_mc,
cdu_alpha_n_mc) and the loop gains (cdu_gain_p, cdu_gain_n, cdu_gain_boost). The tracking rows print
&#124;1 - alpha&#124;, which the error rule reads alike. Sigma of alpha is the deviation of the 40 samples with
n - 1, as `signoff sim` prints it. The test fails, never skips, when the report or its values are missing, when
the hashes that make recorded beside it (judged.sha256) or the report's own inputs differ from the tree, and
when a point or a sample of a row is absent. The default spec is sized once in a CI run, in
build/targets/cddita (`make targets`, sized alone), and tests/test_engine.py holds the committed sizes.toml
equal to that sizing.

| set | Ib1 (uA) | vag (V) | network | idd at tt (uA) | misses | marginal |
|---|---|---|---|---|---|---|
| cddita | 9.0 | 0.29 | 3.75 kOhm, 3 fingers | 214.8 | 18 | 73 |
| fast | 12.5 | 0.29 | 3.0 kOhm, 4 fingers | 298.4 | 24 | 61 |
| lean | 6.5 | 0.28 | 5.5 kOhm, 3 fingers | 155.2 | 10 | 49 |

Prediction over extracted bench, least and greatest over the compared points. For fast and lean these are the
four core points (make targets and the benches of tests/test_targets.py on revision 12a09a7,
build/targets/NAME/check.txt and wiring.txt); for cddita they are the 22 points of the sign-off run in the
CI run of revision ed34a77 (tests/test_default.py, build/check/cddita.txt), with the wiring allowance against the run's extraction.

| figure | cddita | fast | lean |
|---|---|---|---|
| 1 - alpha_p | 0.690 (ff_cold, bias 1) to 0.922 | 0.963 to 1.054 | 0.841 to 0.938 |
| 1 - alpha_n | 0.744 (ff_cold, bias 1.5) to 0.910 | 0.864 to 0.898 | 0.852 to 0.905 |
| bw_p | 0.943 to 1.014 | 0.915 to 0.949 | 0.934 to 0.981 |
| bw_n | 1.004 to 1.054 | 0.963 to 0.987 | 0.947 to 1.013 |
| rp | 1.056 to 1.145 | 1.060 to 1.097 | 1.066 to 1.117 |
| rn | 1.059 to 1.157 | 1.064 to 1.107 | 1.068 to 1.124 |
| rz | 1.002 to 1.008 | 1.002 to 1.026 | 1.000 to 1.015 |
| idd | 1.000 | 1.000 | 1.000 |
| sigma of alpha at tt | 1.153 (p), 1.136 (n) | not compared | not compared |
| peaking, largest difference | 0.29 dB | 0.17 dB | 0.26 dB |
| phase margin, largest difference | 10.7 degrees (boost, ff_cold, bias 0.6, a listed miss); 6.9 degrees for the fvf loops (p free, ss_cold, bias 0.6) | 7.7 degrees (p free, ss_cold) | 9.1 degrees (p free, ss_cold) |
| loop gain, largest difference | 0.56 dB | 0.53 dB | 0.27 dB |
| wiring allowance over extracted | 0.896 (gn) to 1.010 (ap) | 0.951 (x) to 1.057 (p) | 0.914 (n) to 1.273 (gp) |

The errors 1 - alpha at ff_cold are small (0.003 to 0.008), where the floor of 0.002 governs, so their ratios
spread wider than elsewhere. Every figure holds its tolerance on every set but three. The allowance on gp of
the lean cell is 55.8 fF against 43.8 fF extracted (27 %, against 25 %), and gn 25 %, which
tests/test_targets.py lists as a miss. Two figures of the default design miss at points that the comparison
at each corner's core bias never reached, and tests/test_default.py lists them: the booster loop's margin at
ff_cold with 0.6 times typical, 62.8 degrees predicted against 73.5 (10.7 apart, tolerance 10), and
1 - alpha_n at ff_cold with 1.5 times typical, 0.00586 against 0.00788 (0.00202 apart, tolerance 0.002). Both
lie on the safe side of their bound. The loop model reads the free margin at ss_cold 7 to 9 degrees under the
bench on fast and lean. Of the verdicts of fast and lean at their four points, every one the engine did not
mark marginal agrees with the bench: fast 35 met and 6 missed, lean 44 met, with the marginal ones split 9 met
and 3 missed (fast) and 7 and 2 (lean). On the default design, 168 verdicts are compared at the sign-off run's
points: 120 met and 6 missed as the engine says, and 42 marginal, of which 37 met and 5 missed on the bench.

## Commands

| command | does |
|---|---|
| `hatchsize size spec/cddita.toml` | sizes the CDU, passing through the layout until the wiring settles, and writes sizes.toml (`--out`, `--tables`) |
| `hatchsize calibrate REPORT NETLIST` | fits layout/wiring.toml to a wiring report of layout/cdu.py and the extraction of the same layout |
| `hatchsize wiring NETLIST` | the wiring capacitance of the engine's nets in an extracted cdu in fF, and the series resistance of p and n |
| `hatchsize check SIM --mismatch SIM --netlist NETLIST --spec SPEC` | compares the predictions of sizes.toml with the output of `signoff sim` (cdu_ac, cdu_peak, zin and fvf_loop at each point's core bias) and the allowance with an extracted netlist, and the engine's verdicts with the benches' |
| `make target TARGET=NAME`, `make targets` | sizes, draws and extracts spec/NAME.toml, or fast and lean, each in build/targets/NAME; `make targets` also sizes spec/cddita.toml alone in build/targets/cddita |

Running `hatchsize size` twice writes the same file, and sizes.toml records the SHA-256 of the spec file it came
from.
