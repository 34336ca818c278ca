# Sizing engine

`hatchsize size spec/cddita.toml` sizes the CDU from the engine's targets and the gm/ID tables, and writes
sizes.toml, which the schematic generator and the layout script read. The engine is analytical: it designs each
device group at a chosen gm/ID and length, solves the operating point of the cell at every corner point from the
tables, and predicts tracking, mismatch, bandwidth, terminal resistances, node voltages, supply current and the
gain and phase margin of each loop with the small-signal models of doc/cdu.md (section Hand calculation).
Nothing is simulated in the loop.

## Targets

spec/cddita.toml holds the targets, the points at which they are checked, the search ranges, the wiring
allowance and the design choices of each device group.

| target | value | checked at |
|---|---|---|
| tracking, &#124;1 - alpha&#124; + 3 sigma of alpha | at most 0.04, each path | every point at its core bias, and every locked corner at 1.5 times typical |
| bandwidth of each path, with the wiring allowance | at least 150 MHz | every point at its core bias |
| supply current of the cell | at most 215 uA | tt, bias 1 |
| phase margin of each FVF loop | at least 48 degrees | every locked corner at 0.6, 1 and 1.5 times typical, p and n free and each loaded by 350 fF |
| window margin of node B, both edges | at least 15 mV | every point at its core bias |
| vag under the transconductor's headroom ceiling | vdd - VSG(input pair) - 0.2 V | ss_cold, typical tail current |

The supply target is the CDU's part of the typical budget, beside 84 uA for the transconductor tail, 20 uA for
the CMFB, 30 uA for the bias core and 15 uA for the vag replica (architecture, First-cut budgets). It was 196 uA
of a 345 uA budget, and is 215 uA since the followers carry 2 Ib1 each (doc/cdu.md, section Loop
compensation), which puts the block at about 364 uA typical and its ff_hot point, at 1.5 times typical, near
the plan's 540 uA design target. The locked idd row allows 600 uA.

The loop target keeps 3 degrees over the rows' 45. On five trial cells, sized and extracted while the
compensation was chosen, the loop model of this revision (with the wiring allowance of this revision's layout)
read from 0.8 to 6.1 degrees below the extracted bench at the least loaded margin of each FVF loop (model of
each trial's sizes.toml against fvf_loop on its extracted layout, runs outside the tests).

The points are the five locked corners and 1.32 V at 125 C with slow and with fast transistors, which use the
tables of ss_hot and ff_hot. Each runs at the current the constant-gm core is expected to give there, in units
of the typical Ib1, until the bias cell's own figures replace them.

| point | process | vdd (V) | temp (C) | core bias |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | 1.0 |
| ss_hot | ss | 1.08 | 125 | 1.1 |
| ff_cold | ff | 1.32 | -40 | 1.0 |
| ss_cold | ss | 1.08 | -40 | 0.6 |
| ff_hot | ff | 1.08 | 125 | 1.5 |
| ss_hot_1v32 | ss | 1.32 | 125 | 1.1 |
| ff_hot_1v32 | ff | 1.32 | 125 | 1.5 |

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
hatchsize.handcalc), and its capacitors mcp and mcn whole 4 um long fingers of the grid 95 to 570 fF at node A.
For each pair the engine takes the least phase margin of the two FVF loops over the loop points (every locked
corner at 0.6, 1 and 1.5 times typical, p and n free and loaded by 350 fF) from the nodal loop model, and the
least bandwidth of the two paths at the core bias. Of the pairs that meet the loop target it takes the widest;
where none does, the one with the largest margin, and the loop target is a miss at its worst point. The
network carries no current, so the operating points are found once and only the resistance and the gate
capacitance at node A change between pairs.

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
525 MHz, not of the cell (doc/cdu.md, section Testbenches; design review, finding 18). On the mended benches
the cell at 0.28 V meets every cdu row without the filter load at every corner and bias, and the two rows
with it miss at 0.27 V and at 0.28 V alike (doc/cdu.md, section Results), so the rule follows what the cell
and the transconductor need. With the followers at Ib1 the least margins at 0.28 V were 34.0 mV (lower
edge) and 33.5 mV (upper edge), against 24.5 and 43.7 mV at 0.27 V (`hatchsize.engine.cdu.window_margins` of
the level-shifted design at Ib1 = 8.75 uA, run for each vag outside the tests). With the followers at 2 Ib1 the
engine still takes 0.28 V, with 36.5 and 44.7 mV (ff_hot_1v32, sizes.toml of this revision), and the ceiling
is 0.302 V (VSG 0.578 V).
Where no Ib1 in the supply target meets them all, the engine keeps the largest, writes sizes.toml with every
miss listed, and names the target that misses by the largest fraction. It exits with status 0 once sizes.toml is written, and with status 1 only when it cannot size (a missing or garbled input, no operating point).

Both topologies are sized this way. The plain FVF is taken where it meets every target, the level-shifted FVF
where it does, and otherwise the topology whose misses are targets only, the smaller largest miss first. The
plain FVF may run its shunt devices in the linear region, since both devices of each mirror pair see equal drain
voltages (d3 is held at p and z at node B), but its common-gate device must stay saturated.

## Model

The operating point of each point is found by sweeping the node voltages of the cell and its bench bias until
they move by less than 0.1 mV: the Ib1 diode, vb from the diode copy of M1 on vag, the booster tail and load
diode, each sensor's node A, node B and shunt gate, the cascode bias, and the output mirror's nodes x, xc and zc.
d3 is taken at p and z at node B, as the booster and the bench hold them. Each device is looked up in the tables
at its own VDS, VSB and current, with the capacitances of its finger count. A PMOS bulk-source voltage up to
0.1 V beyond the last table point (0.6 V) is taken at 0.6 V and a slightly negative one at zero, and both are
listed with the point. A settled VDS under the first table point (40 mV) fails the point.

The small-signal figures come from hatchsize.handcalc, the same model that doc/cdu.md compares with ngspice,
with the wiring allowance added to the nets p, n, ap, an, gp, gn and x. The allowance of each net is every
capacitor of the extracted cdu that touches one of the net's pieces, summed (`hatchsize wiring` on the extracted
netlist of the sign-off run). The input resistances are 1/(gm(shunt) aF A), with aF the follower gain and A the
gain of the common-gate device from node B to node A, and rz is the drain of m4n beside the cascoded drain of
m8c.

The loop gains come from the nodal models of doc/cdu.md (section Loop gains), opened where the fvf_loop bench
opens each loop, with the same wiring allowance. From the tables come gm, gmb, gds, Cgg, Cgs, Cgd (with
overlap) and the drain junction, and the source junction is taken equal to the drain's. sizes.toml gives at
each core point the gain at 100 kHz and the phase margin of each loop free, and the margins of the FVF loops
with 350 fF on p and n (gain_p_db, pm_p_deg, pm_p_loaded_deg, and likewise n and boost).

Sigma of alpha is the spread of the gm ratio of each mirror pair, from the kit's mismatch parameters
(sg13g2_moslv_mismatch.lib: 3.9 mV um and 2.2 mV um of threshold, 0.5 % um and 0.33 % um of mobility factor,
2 nm of length, each one sigma per device):

    sigma(gm)/gm = sqrt((k gm/ID sigma_VT)^2 + sigma_beta^2 + (sigma_L/L)^2),  k = d ln gm / d ln ID

with k read from the tables at the device's point. The p path adds m2p and m3p and m7 and m8, the n path m5n and
m4n.

## Results

`hatchsize size spec/cddita.toml` on this revision takes the level-shifted FVF at Ib1 = 8.75 uA and vag = 0.28 V
and exits with status 1. The plain FVF leaves M1 in the linear region at every point but ss_cold at Ib1 = 10.5 uA,
the most its supply target allows, at whatever vag. The level shift keeps both edges open everywhere, with the least
margins at ff_hot_1v32 (36.5 mV low, 44.7 mV high), and draws 209.6 uA at tt. The lead-lag network is 2.25 kOhm
and three capacitor fingers (285 fF), with a least loop margin of 48.1 degrees (p loop, tt, bias 0.6, loaded)
and a least bandwidth of 95 MHz in the model.

The level-shifted FVF misses these targets (the figures of sizes.toml):

| target | point | predicted | target |
|---|---|---|---|
| tracking, p | ss_cold at bias 1.5 | 0.0525 | 0.04 |
| tracking, n | ss_cold at bias 1.5 | 0.0502 | 0.04 |
| tracking, p | ss_cold | 0.0509 | 0.04 |
| tracking, n | ss_cold | 0.0487 | 0.04 |
| bw_p | every point | 95.0 (ss_hot) to 131.6 MHz (ff_cold) | 150 MHz |
| bw_n | ss_hot, ss_cold, ff_hot and both 1.32 V points | 122.9 (ss_hot) to 149.7 MHz (ff_hot_1v32) | 150 MHz |

At ss_cold with 0.6 times the typical current the mirror devices run near weak inversion, where k gm/ID is
largest, and sigma of alpha is 1.5 %. At ss_cold with 1.5 times typical, node A comes within 61 mV of the PMOS
source's Vdsat and the source's output conductance takes 2 % of the signal. The bandwidth target was missed by
bw_p alone, at 127 to 134 MHz, before the compensation for a filter's load; the larger capacitor on node A
now sets both paths, and the model reads bw_p about a fifth under the bench (section Predictions against the
benches). The rows hold 100 MHz, which the extracted cell keeps with 104.4 MHz at its worst point
(doc/cdu.md, section Results).

## Predictions against the benches

The predictions of sizes.toml at each point's core bias against the benches on the extracted cdu of this
revision (`signoff sim signoff/cddita.toml cdu_ac zin fvf_loop --corner tt,ss_hot,ff_hot --at bias=1,1.1,1.5`,
and `signoff sim signoff/cddita.toml cdu_ac --corner tt --at bias=1 --samples 40` for sigma; the recorded
outputs are tests/cases/predict_sim.txt and predict_mismatch.txt), compared by `hatchsize check`.
tests/test_predictions.py repeats both runs. It fails when a figure of cdu_ac or zin parts by more than 25 %,
when the bandwidths of the two paths change order, when a loop gain parts by more than 1.5 dB or when a phase
margin parts by more than 8 degrees.

| figure | tt, bias 1 | ss_hot, bias 1.1 | ff_hot, bias 1.5 |
|---|---|---|---|
| alpha_p | 0.9976 / 0.9938 | 0.9945 / 0.9867 | 0.9988 / 0.9901 |
| alpha_n | 0.9932 / 0.9919 | 0.9894 / 0.9880 | 0.9901 / 0.9885 |
| bw_p (MHz) | 113 / 143 | 95 / 113 | |
| bw_n (MHz) | 158 / 163 | 123 / 127 | |
| rp (Ohm) | 128 / 162 | 204 / 238 | |
| rn (Ohm) | 128 / 156 | 204 / 232 | |
| rz (kOhm) | 60.1 / 59.9 | 61.2 / 60.5 | 43.9 / 42.8 |
| idd (uA) | 209.6 / 208.9 | 227.5 / 227.2 | |
| loop gain p / n (dB) | 43.2 / 43.0 | 39.3 / 39.1 | 39.9 / 39.7 |
| loop gain, booster (dB) | 21.3 / 22.0 | 12.4 / 13.6 | 17.5 / 16.8 |
| pm_p free / loaded (deg) | 61.3 / 67.5, 51.3 / 55.1 | 61.1 / 67.6, 52.0 / 56.4 | 62.8 / 67.1, 54.6 / 57.1 |
| pm_n free / loaded (deg) | 63.4 / 67.9, 52.7 / 55.6 | 62.9 / 68.0, 53.3 / 56.9 | 64.7 / 67.7, 55.9 / 57.6 |
| pm_boost (deg) | 75.3 / 76.0 | 84.1 / 84.6 | 79.9 / 82.9 |
| sigma of alpha_p, 40 samples | 0.0107 / 0.0088 | | |
| sigma of alpha_n, 40 samples | 0.0088 / 0.0084 | | |

Each cell gives the prediction, then the bench (the loop gains of p and n agree to 0.03 dB with each other, so
one figure stands for both). The model reads rp and rn 12 % to 21 % low, because the extracted cell adds the
resistance of the wiring between the pins and the devices, and bw_p 16 % to 21 % low (doc/cdu.md, section Hand
calculation). The loop model reads every margin low, by 0.5 to 6.6 degrees. The tracking errors 1 - alpha are
not held to 25 %: at tt the prediction is 0.0024 (p) and 0.0068 (n) against 0.0062 and 0.0081 on the bench. The
wiring allowance agrees with the same extraction within 1 %.

## Commands

| command | does |
|---|---|
| `hatchsize size spec/cddita.toml` | sizes the CDU and writes sizes.toml (`--out`, `--tables`) |
| `hatchsize wiring NETLIST` | the wiring capacitance of the engine's nets in an extracted cdu, in fF |
| `hatchsize check SIM --mismatch SIM --netlist NETLIST` | compares the predictions of sizes.toml with the output of `signoff sim` (cdu_ac, zin and fvf_loop) and the wiring allowance with an extracted netlist |

Running `hatchsize size` twice writes the same file, and sizes.toml records the SHA-256 of the spec file it came
from.
