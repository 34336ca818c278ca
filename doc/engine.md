# Sizing engine

`hatchsize size spec/cddita.toml` sizes the CDU from the engine's targets and the gm/ID tables, and writes
sizes.toml, which the schematic generator and the layout script read. The engine is analytical: it designs each
device group at a chosen gm/ID and length, solves the operating point of the cell at every corner point from the
tables, and predicts tracking, mismatch, bandwidth, terminal resistances, node voltages and supply current with
the small-signal model of doc/cdu.md (section Hand calculation). Nothing is simulated in the loop.

## Targets

spec/cddita.toml holds the targets, the points at which they are checked, the search ranges, the wiring
allowance and the design choices of each device group.

| target | value | checked at |
|---|---|---|
| tracking, &#124;1 - alpha&#124; + 3 sigma of alpha | at most 0.04, each path | every point at its core bias, and every locked corner at 1.5 times typical |
| bandwidth of each path, with the wiring allowance | at least 150 MHz | every point at its core bias |
| supply current of the cell | at most 196 uA | tt, bias 1 |
| window margin of node B, both edges | at least 15 mV | every point at its core bias |
| vag under the transconductor's headroom ceiling | vdd - VSG(input pair) - 0.2 V | ss_cold, typical tail current |

The supply target is the CDU's part of the typical budget of 345 uA, after 84 uA for the transconductor tail,
20 uA for the CMFB, 30 uA for the bias core and 15 uA for the vag replica (architecture, First-cut budgets).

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
| common_gate | m1p, m1n | 4 Ib1 | 0.5 | 19 |
| shunt | m2p, m3p, m5n, m4n | 4 Ib1 | 1.5 | 12 |
| follower | mfp, mfn | Ib1 | 0.5 | 28 |
| diode | mbl, mbo, mvs, and the sinks msp, msn | Ib1 | 3 | 7 |
| booster | mba, mbb | Ib1 | 0.5 | 17 |
| cascode | m9 | 4 Ib1 | 0.3 | 22 |
| mirror | m7, m8 | 4 Ib1 | 0.75 | 10 |
| mirror_cascode | m7c, m8c | 4 Ib1 | 0.3 | 13.5 |

Three parts are sized by rule rather than by gm/ID. The cascode bias diode mvc is one finger whose length puts
its VSG at Ib1 in the middle of the range the output mirror allows at tt, between VSG(m7c) + Vdsat(m7) and
VSG(m7) + VSG(m7c) - Vdsat(m7c). The lead-lag capacitors mcp and mcn take as many 4 um long fingers as give
190 fF of gate at node A, and the resistors rcp and rcn the rppd length that gives 6 kOhm with the typical model
of hatchsize.handcalc.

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
and the transconductor need. At 0.28 V the least margins are 34.0 mV (lower edge) and
33.5 mV (upper edge), against 24.5 and 43.7 mV at 0.27 V (`hatchsize.engine.cdu.window_margins` of the
level-shifted design at Ib1 = 8.75 uA, run for each vag outside the tests), and the ceiling is 0.302 V (VSG
0.578 V, sizes.toml).
Where no Ib1 in the supply target meets them all, the engine keeps the largest, writes sizes.toml with every
miss listed, names the target that misses by the largest fraction, and exits with status 1.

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
FVF loop gain, and rz is the drain of m4n beside the cascoded drain of m8c.

Sigma of alpha is the spread of the gm ratio of each mirror pair, from the kit's mismatch parameters
(sg13g2_moslv_mismatch.lib: 3.9 mV um and 2.2 mV um of threshold, 0.5 % um and 0.33 % um of mobility factor,
2 nm of length, each one sigma per device):

    sigma(gm)/gm = sqrt((k gm/ID sigma_VT)^2 + sigma_beta^2 + (sigma_L/L)^2),  k = d ln gm / d ln ID

with k read from the tables at the device's point. The p path adds m2p and m3p and m7 and m8, the n path m5n and
m4n.

## Results

`hatchsize size spec/cddita.toml` on this revision takes the level-shifted FVF at Ib1 = 8.75 uA and vag = 0.28 V
and exits with status 1. The plain FVF leaves M1 in the linear region at every point but ss_cold at Ib1 = 9.5 uA,
the most its supply target allows, at whatever vag. The level shift keeps both edges open everywhere, with the least
margins at ff_hot_1v32 (34 mV low, 33 mV high), and draws 192.6 uA at tt.

The level-shifted FVF misses these targets, which it cannot meet inside the supply target (the figures of
sizes.toml):

| target | point | predicted | target |
|---|---|---|---|
| tracking, p | ss_cold at bias 1.5 | 0.0522 | 0.04 |
| tracking, n | ss_cold at bias 1.5 | 0.0501 | 0.04 |
| tracking, p | ss_cold | 0.0509 | 0.04 |
| tracking, n | ss_cold | 0.0487 | 0.04 |
| bw_p | ss_hot | 126.9 MHz | 150 MHz |
| bw_p | ss_hot_1v32 | 130.3 MHz | 150 MHz |
| bw_p | ss_cold | 134.3 MHz | 150 MHz |

At ss_cold with 0.6 times the typical current the mirror devices run near weak inversion, where k gm/ID is
largest, and sigma of alpha is 1.5 %. At ss_cold with 1.5 times typical, node A comes within 61 mV of the PMOS
source's Vdsat and the source's output conductance takes 2 % of the signal. The bandwidth of the p path is set
by the node G pole (about 95 MHz at ss_hot) and the mirror pole at x. Lower gm/ID in the shunt devices, which
lowers the gate capacitance at node G for the same mismatch, was tried by hand with the engine's own evaluation
and lowers node A's pole and the window's lower edge more than it gains; a follower at twice Ib1 raises the node
G pole but leaves too little supply for Ib1 (`python3` runs of hatchsize.engine.cdu.evaluate on trial groups,
not kept).

## Predictions against the benches

The predictions of sizes.toml at each point's core bias against the benches on the extracted cdu of this
revision (`signoff sim signoff/cddita.toml cdu_ac zin --corner tt,ss_hot,ff_hot --at bias=1,1.1,1.5`, and
`signoff sim signoff/cddita.toml cdu_ac --corner tt --at bias=1 --samples 40` for sigma), compared by
`hatchsize check`. tests/test_predictions.py repeats both runs and fails when a figure parts by more than 25 %
or the bandwidths of the two paths change order.

| figure | tt, bias 1 | ss_hot, bias 1.1 | ff_hot, bias 1.5 |
|---|---|---|---|
| alpha_p | 0.9976 / 0.9939 | 0.9945 / 0.9869 | 0.9988 / 0.9904 |
| alpha_n | 0.9932 / 0.9919 | 0.9894 / 0.9881 | 0.9899 / 0.9885 |
| bw_p (MHz) | 161 / 183 | 127 / 142 | |
| bw_n (MHz) | 206 / 201 | 154 / 155 | |
| rp (Ohm) | 129 / 161 | 203 / 235 | |
| rn (Ohm) | 129 / 156 | 203 / 229 | |
| rz (kOhm) | 59.9 / 59.8 | 60.7 / 60.0 | 43.2 / 42.1 |
| idd (uA) | 192.6 / 192.1 | 209.0 / 208.8 | |
| sigma of alpha_p, 40 samples | 0.0107 / 0.0100 | | |
| sigma of alpha_n, 40 samples | 0.0088 / 0.0088 | | |

Each cell gives the prediction, then the bench. The model reads rp and rn 13 % to 20 % low, because the
extracted cell adds the resistance of the wiring between the pins and the devices, and bw_p 11 % low, because
the mirror pole takes the whole gate capacitance of m7 and m8 (doc/cdu.md, section Hand calculation). The
tracking errors 1 - alpha are not held to 25 %: at tt the prediction is 0.0024 (p) and 0.0069 (n) against
0.0061 and 0.0081 on the bench. The wiring allowance agrees with the same extraction within 1 %.

## Commands

| command | does |
|---|---|
| `hatchsize size spec/cddita.toml` | sizes the CDU and writes sizes.toml (`--out`, `--tables`) |
| `hatchsize wiring NETLIST` | the wiring capacitance of the engine's nets in an extracted cdu, in fF |
| `hatchsize check SIM --mismatch SIM --netlist NETLIST` | compares the predictions of sizes.toml with the output of `signoff sim` and the wiring allowance with an extracted netlist, within 25 % |

Running `hatchsize size` twice writes the same file, and sizes.toml records the SHA-256 of the spec file it came
from.
