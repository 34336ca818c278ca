# CDU

The current differencing unit senses the currents entering p and n at a low impedance and delivers
Iz = alpha_p Ip - alpha_n In at z. Each input is the source node B of a level-shifted flipped voltage
follower (FVF): M1 is the common-gate device with its gate at vb, a PMOS source of 4 Ib1 feeds node A at
its drain, an NMOS follower (mfp, mfn) at 2 Ib1 copies node A one VGS lower onto node G, and M2 (p side) or
M5 (n side) is the shunt device whose gate is node G. An input current that enters B is taken by the shunt
device, so node G carries the signal to the copies M3 and M4, which share that gate.

M4 copies M5 straight into z. M3 copies M2 into node d3, which a regulated cascode holds at the voltage of
p. The PMOS pair mba and mbb compares p with d3 and drives the gate of the cascode M9, which passes the M3
current to the diode x of the cascoded PMOS mirror M7, M7c, M8 and M8c. The mirror returns the current to z
with the sign of Ip, so the p path has two mirror poles and the n path one.

The follower lifts node A by its VGS above the shunt gates, so that node B can sit above Vdsat(M2) with M1
still saturated at every corner and at the bias currents of a constant-gm core (section FVF window). The
followers' sinks msp and msn are two copies each of the booster load diode mbl. The level shift adds a
third pole to the FVF loop (node G), and a filter's load on p or n lowers the pole of node B, so each node A
carries a lead-lag network to ground, a poly resistor (rcp, rcn) in series with a gate capacitor (mcp, mcn),
which the sizing engine chooses so that every loop keeps its phase margin with and without that load (section
Loop compensation).

The cell holds no ideal element. The cell's own benches feed Ib1 from a current source, scaled by the
parameter bias (1 typical; the bias cell's core gives 0.71 at ss_cold to 1.49 at ff_hot and 1.32 V,
doc/bias.md), and make vb from a diode copy of M1 carrying 4 Ib1 on the analog ground vag = 0.29 V, so node B
sits near vag. z is held by a DC source at the level of node B of a replica FVF (section Testbenches).

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground, NMOS bulk |
| ib1 | input | bias current Ib1 = 9 uA typical into the diode mpr |
| vb | input | gate bias of M1 (both sides), vag + VGS(M1) |
| p | input | current input, alpha_p to z |
| n | input | current input, -alpha_n to z |
| z | output | current output, to be held at vag |

## Devices

sizes.toml is written by the sizing engine (doc/engine.md), and the schematic generator and the layout script
read it. Every device is built from fingers of 2 um, and widths are totals over ng fingers. The operating point
is from `python3 -m hatchsize.cdu.handcalc` at tt (1.2 V, 27 C, bias 1), on the schematic netlist with the bench
bias, and vag is 0.29 V. Up to revision 7b5e093 the same command was `python3 -m hatchsize.handcalc`, the name
that the older revisions below keep; the move into hatchsize/cdu/ changed no figure (doc/engine.md, section
Package).

| device | type | W/L (um) | ng | function | ID (uA) | gm/ID (1/V) |
|---|---|---|---|---|---|---|
| mpr | pmos | 22/2 | 11 | Ib1 diode | 9.00 | 12.5 |
| mpp, mpn | pmos | 88/2 | 44 | 4 Ib1 into node A | 36.2 | 12.5 |
| mpt | pmos | 44/2 | 22 | 2 Ib1, booster tail | 17.9 | 12.5 |
| m1p, m1n | nmos | 42/0.5 | 21 | FVF common gate | 36.2 | 21.8 |
| m2p, m5n | nmos | 16/1.5 | 8 | FVF shunt | 36.2 | 11.9 |
| m3p, m4n | nmos | 16/1.5 | 8 | copies of the shunt devices | 36.1, 36.2 | 11.9 |
| mfp, mfn | nmos | 68/0.5 | 34 | level shift, node A to node G | 17.3 | 28.3 |
| msp, msn | nmos | 4/3 | 2 | follower sinks | 17.3 | 6.9 |
| rcp, rcn | rppd | 0.5/7.11 | 1 | lead-lag resistor on node A, 3.75 kOhm | 0 | |
| mcp, mcn | nmos | 6/4 | 3 | lead-lag capacitor, 285 fF gate | 0 | |
| m9 | nmos | 32/0.3 | 16 | regulated cascode on d3 | 36.1 | 22.1 |
| mba, mbb | pmos | 14/0.5 | 7 | booster pair, p against d3 | 8.9, 9.1 | 16.8, 16.0 |
| mbl, mbo | nmos | 2/3 | 1 | booster load mirror | 8.9, 9.1 | 6.9, 6.8 |
| mvs, mvc | nmos, pmos | 2/3, 2/1.95 | 1 | bias of the PMOS cascode gate vc | 8.7 | 6.9, 4.3 |
| m7, m8 | pmos | 20/0.75 | 10 | output mirror | 36.1, 36.2 | 9.9 |
| m7c, m8c | pmos | 20/0.3 | 10 | output mirror cascodes | 36.1, 36.2 | 13.5, 13.9 |

The cell draws 215 uA from vdd at tt, 24 Ib1: Ib1 itself, 4 Ib1 in each sensor and in each side of the
output mirror, 2 Ib1 in the booster, 2 Ib1 in each follower and about Ib1 in the cascode bias. Every current
follows Ib1, so the cell draws 321 uA at ff_hot with Ib1 at 1.5 times typical (cdu_ac on the extracted cell,
the recorded run of tests/cases/predict_sim.txt).

## Sizing

The sections Sizing, Loop compensation, Design review findings 3 and 4, FVF window, Bias current range and
Crossings were written for the hand-sized cell of revision 36a4307, with 4 um NMOS fingers, 4 to 12 um PMOS
fingers and vag = 0.26 V, and their figures are from runs of that revision. The engine keeps each device's
length and gm/ID, so their reasoning holds for the engine's cell, except where the loop compensation changed
the cell: the followers now carry 2 Ib1 and M1 runs at gm/ID 22 (section Loop compensation). Sections Devices, Hand
calculation and Results, and the last two paragraphs of Crossings, are of this revision.

The mirror devices are sized for mismatch first. The gain error of a pair is the relative change of gm, which
is k (gm/ID) sqrt(2) sigma(VT), where sigma(VT) = 3.9 mV um / sqrt(WL) for the kit's NMOS, 2.2 mV um /
sqrt(WL) for its PMOS, and k = d ln gm / d ln ID lies between 0.5 in strong inversion and 1 in weak
inversion (0.75 is taken at gm/ID = 12). With W/L = 16/1.5 and gm/ID = 12.1 this gives 1.02 % for M2 and
M3 and for M4 and M5, and 0.51 % for M7 and M8 (20/0.75, gm/ID = 9.8, k = 0.65). The p path then has
1.14 % and the n path 1.02 %. M2 and M3 share node G, so the follower and its sink add no mismatch
between them.

The shunt devices are wide (16/1.5 against 6/1.5 in the first CDU) so that their VGS, which with the
follower's VGS sets node A, leaves the PMOS source of node A saturated at ss_cold with Ib1 at 1.5 times
typical. The PMOS sources (mpr, mpp, mpn, mpt) are three times as wide as in the first CDU, at the same
ratio and length, for a lower Vdsat under node A, and long (L = 2 um) for a high output resistance at node
A, which sets the FVF loop gain. M1 is 24/0.5 um (gm/ID near 19), which keeps its Vdsat near the
weak-inversion floor with a quarter of the source capacitance on node B of a 48/1 um device. The follower
is wide and short (gm/ID 28) for a gain near 0.88 and a pole at node G near 125 MHz at tt. The booster load
diodes and their copies (mbl, mbo, mvs, msp, msn) are 2/3 um, which lifts bl towards g9 and leaves d3 within
3.6 mV of p at tt (`python3 -m hatchsize.handcalc` on revision 36a4307). The part each change plays is given
in section Bias current range.

## Loop compensation

The level-shifted FVF loop runs from node B through M1 to node A, through the follower to node G and
through the shunt device back to B. Node A is the dominant pole, since it sees only the long PMOS source
and M1, which isolates it from node B. Node G (1/gF and the gates of the shunt device and its copy) and node
B (1/G1 and the input's capacitance) are the second and third poles. The loop gain at low frequency is
gm(shunt) aF / (gds(source) + gds1 gds(shunt) / G1), 43.2 dB at tt with bias 1 (section Hand calculation).

In a filter a transconductor output drives p or n with its 200 fF and its Cx, taken as 150 fF until the
transconductor is extracted. That load lowers the node B pole from about 1 GHz to 250 to 400 MHz (hand
estimate, G1 over the node's capacitance), close to the crossover (design review, finding 22). The cell of revision f865301 (followers at Ib1, M1 at 24/0.5 um,
6.0 kOhm and 190 fF on node A) kept 49.1 degrees (n) and 49.7 degrees (p) of phase margin without the load
and 35.3 and 36.3 degrees with it, both worst at ff_cold with bias 1.5, and peaked by up to 5.4 dB loaded
(fvf_loop on the extracted cell of that revision at every locked corner and bias, and section Results of
that revision). Three ways to regain the margin were sized through the engine in scratch trees that were not
kept, the last two also drawn, extracted and run on fvf_loop and cdu_ac:

| change | least loaded margin p / n (deg) | least bw_p / bw_n at bias 1 (MHz) | cost |
|---|---|---|---|
| network alone, chosen by the engine for 50 degrees (3.0 kOhm, 5 fingers) | 50.5 (model) | 77 (model, least at the core bias) | bandwidth, under the 100 MHz row |
| shunt devices at L = 1 um, mirror at 0.5 um, M1 at gm/ID 22, 5 kOhm and 190 fF | 52.2 / 50.6 | 140.9 / 145.0 | sigma of the shunt pairs up about 1.5 times by their area (hand estimate, not simulated); track_err_p 0.041 at ss_cold, bias 1.5 (schematic) |
| followers at 2 Ib1, M1 at gm/ID 22, network by the engine | 51.3 / 52.1 | 104.4 / 116.0 | 17.5 uA at tt |

The first row needs the crossover far below the node G pole, which costs about a third of the bandwidth in
the model. The second
shortens the shunt devices, whose gates are most of node G, and pays in tracking, the CDU's first figure. The
third is taken. Twice the follower current doubles gF, which moves the node G pole from 125 to 244 MHz at tt
(`python3 -m hatchsize.handcalc` on revision f865301 and on this one) with the mirrors unchanged. M1 at gm/ID 22 (42/0.5 um) raises G1 by 16 %,
and with it the loaded node B pole. Alone, the doubled follower only raised the crossover: on the schematic
netlist with the old network the loaded margin fell to 22.4 degrees (n), which is why the network must be
sized with it. The engine of revision 77a8b4f then took the network (doc/engine.md): 2.25 kOhm (rppd, 0.5/4.16
um) and 285 fF (three NMOS gate fingers, 6/4 um), and that cell kept 51.3 degrees. The engine of this revision,
with a bandwidth model of the whole cell and the resistor at each point's own corner, takes 3.75 kOhm (rppd,
0.5/7.11 um) with the same 285 fF. Its loop model gives 48.9 degrees at its worst point (p loop, fast
transistors with slow resistors at -40 C and 1.32 V, bias 1.5, loaded), and the extracted cell keeps 52.9
degrees at the locked corners and 48.7 degrees at that crossing (sections Results and Crossings).

The compensation costs bandwidth. For the cell of revision 77a8b4f, against the sign-off run of revision
f865301, bw_p falls from 123 to 104.4
MHz at ff_hot and from 183 to 143 MHz at tt, bw_n from 134 to 116.0 MHz at ff_hot, and the bias 0.6 figures
at ss_cold from 150 and 165 MHz to 119 and 136 MHz, 13 to 27 % at the five corners. Peaking falls to 0.19 dB
without the load and 1.26 dB with it.

The fvf_loop bench measures the loops (section Testbenches), and the rows of the project `cdu_pm_p`,
`cdu_pm_n` and `cdu_pm_boost` hold each phase margin at 45 degrees or more at every locked corner with Ib1 at
0.6, 1 and 1.5 times typical, free and loaded. The cdu_peak bench prints the peaking of each path, and
`cdu_peak_p`, `cdu_peak_n`, `cdu_peak_p_loaded` and `cdu_peak_n_loaded` hold it to 3 dB at the same points.

The layout keeps the p and n sides in rows of their own (M2 and M3; M1, follower, sink and capacitor of
each side; then M5 and M4 likewise), and the node A sources mpp and mpn in separate PMOS rows, with the
Metal3 columns at a pitch of 1.0 um. With both sides in shared rows the extraction put 27 fF between the
two node A nets and 32 fF between the two node G nets, and bw_n fell to 111 MHz at ff_hot (`signoff run
signoff/cddita.toml` on that floor plan, with the booster diodes still at 2/2 um). With separate rows the
couplings between the node A, node G and lead-lag nets of the two sides are 1.2 fF or less, and p and n keep
4.9 fF between their adjacent port columns (extracted before the loop compensation, and not measured again).

## Testbenches

Four benches drive the cell with ideal currents and print the figures of the rows. Each is generated by
xschem/gen_bench.py from sizes.toml and netlisted from its xschem testbench.

| bench | figures | analysis |
|---|---|---|
| cdu_ac | idd_ua, alpha_p, alpha_n, track_err_p, track_err_n, bw_p_mhz, bw_n_mhz | operating point, then Iz/Ip and Iz/In from 10 kHz to 10 GHz at 50 points a decade; idd from the operating point of the first sweep, alpha at 100 kHz, bandwidth at the first fall of 3 dB (1 kHz to 100 GHz before revision ed34a77, with the same figures; doc/ci.md) |
| cdu_peak | peak_p_db, peak_n_db, peak_p_loaded_db, peak_n_loaded_db | Iz/Ip and Iz/In at 100 kHz and from 20 MHz to 2 GHz at 1000 points a decade, without and with 350 fF on each of p and n |
| zin | rp, rn, rz | 1 A into p, then into n, then 1 V at z through its probe, at 100 kHz |
| fvf_loop | pm_p_deg, pm_n_deg, pm_boost_deg, gain_*_db, ugf_*_mhz | each loop opened by a Tian probe, 100 kHz to 100 GHz at 50 points a decade, with p and n free or each loaded by load_ff |

Peaking is the largest gain in the band over the 100 kHz value, in dB, and reads 0 where the response never
rises above that value. The load of 350 fF stands for a transconductor output driving p or n in a filter,
200 fF of its load capacitance and 150 fF for its Cx until the transconductor is extracted. The mismatch rows
run cdu_ac alone, 40 samples each, which is why the dense sweep has a bench of its own.

z must sit at the level of node B, so that M4 and M5 see equal drain voltages. The benches take that level
from a replica sensor (copies of M1, M2 and the follower at 4 Ib1 and Ib1, the follower on a supply of its
own so that idd_ua stays the cell's, and the M1 copy on a gate diode of its own), read its node br in a first
operating point and set the DC source Vhold to it before every analysis. z is held by Vhold through the
probe Vpz, whose current is Iz. A DC source is stable and has no AC voltage, so z is at AC ground at every
frequency and the replica plays no part in any AC figure.

The first benches held z through a unity VCVS from br, and the M1 copy shared vb with the cell. That replica
is an FVF loop of its own with an ideal current into node A and no lead-lag network, and at ss_cold it
rang at 525 MHz. An input current kicked it through vb, and its response reached z through the VCVS. In an
AC sweep of the extracted cell at ss_cold with bias 1 the replica shows as a peak 1 MHz wide at 524.8 MHz
(design review, finding 18), which one point of the old sweep of 50 points a decade hit, reading 1.80 dB
(p) and 2.45 dB (n) of peaking. With the present hold the cdu_peak bench on the cell of revision f865301 at
the same vag (`signoff sim signoff/cddita.toml cdu_peak --corner ss_cold --at bias=1`) read 0.64 dB (p) and
1.25 dB (n). tests/test_peak.py runs the cdu_peak bench on the extracted cell at ss_cold with
bias 1 at 2100 points a decade from 90 MHz to 2.2 GHz, and `hatchsize features` finds no peak or notch
narrower than 10 % of its frequency between 100 MHz and 2 GHz in any of the four sweeps, while the same deck
with the old hold shows a peak 6.2 MHz wide (p) and 2.8 MHz wide (n) at 524.8 MHz (its run on revision
f865301). The same file also
checks, with ideal cells, that a cell driving vb with its input currents leaves every figure of the three
benches unchanged, and that z sits at the replica's br.

fvf_loop is a command bench (`python3 -m hatchsize.loop benches/fvf_loop.spice`). Its deck holds, for each
loop, a 0 V source Vtian_NAME from the driving net to NET_gates and a current source Itian_NAME into the
driving net. The command copies the cell netlist that signoff gives it and moves every MOS gate on the
driving net, or on one of its extracted pieces, to NET_gates in a copy of the cell, so that the probe sits
where the follower drives the shunt gates (gp, gn) and where the booster drives the cascode gate (g9). Each
loop is swept twice, with the voltage source and then the current source at ac 1, and the loop gain is Tian's
combination T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(drive)/v(gates), Ti = (1 - i)/i. The phase margin is 180
degrees plus the phase of T where |T| crosses 1, the least over every crossing, with the phase unwrapped from
100 kHz. A loop whose gain is under 1 at 100 kHz prints a margin of 0 with a line that says so, and a sweep
that ends above 1, or whose phase turns by more than 90 degrees between two points before the last crossing,
fails the run. On the extracted cell the wiring resistance between the driving net and the moved gates is left
on the driving side. The rows run the bench with load_ff = 0 and 350 on both p and n.

tests/test_loop.py checks the probe against a two-pole loop of known gain (0.002 degrees, 0.05 dB) and the
bench's own n loop opened a second time at node A, before the follower's gate: on the extracted cell at tt
with bias 1 and 350 fF the two break points read 55.6 and 54.5 degrees and 42.96 and 42.92 dB (the test's run
on the cell of revision 77a8b4f; 38.0 and 37.4 degrees on the cell of revision 8c44c46). A copy of the bench with the replica
hold of the first benches (their replica devices and VCVS), opened at the replica's own shunt gate, reads -0.13
degrees at ss_cold with bias 1 and crosses at 525 MHz, the ringing of design review finding 18.

`hatchsize features` reads the magnitude that the bench writes with wrdata. A sweep that does not reach 100
MHz to 2 GHz, or whose steps are coarser than those of 2000 points a decade, is refused. Every local peak
and notch of the magnitude in dB against log frequency whose prominence exceeds 0.05 dB is a feature. The
prominence is taken to the higher of the two bases, and the width is the span at half the prominence,
interpolated in log frequency. A feature narrower than 10 % of its frequency is narrow. Where a base is the
first or last point of the sweep, the feature can read narrower than it is, so the dense sweep runs past the
band at both ends.

## Hand calculation

The small-signal model of one level-shifted FVF, with G1 = gm1 + gmb1 + gds1, YA(s) = gds(source) + s CA
+ 1/(R + 1/(s C)) at node A, and the follower gain aF(s) = gmF / (gmF + gmbF + gdsF + gds(sink) + s CG)
from node A to node G, gives the current of the copy over the input current as

    H(s) = gm(copy) aF / (gm(shunt) aF + YA + (gds(shunt) + s CB)(gds1 + YA) / G1)

where CA holds the drains at node A and the follower's gate less the part of its gate-source charge that
its source follows, CG the gates of the shunt device and its copy, the sink's drain and the follower's
source junction, CB the drain of the shunt device, the source of M1 and, on the p side, the gate of mba,
and R and C the lead-lag network. Without a level shift aF = 1 and CA takes the shunt gates. The n path is
H(s) of the n side. On the p side the booster holds d3 at p, so the output conductance of M2 and M3
cancels, and the mirror adds a pole at gm7/(2 pi Cx), where Cx holds the gates of M7 and M8 and the drains
of M7c and M9. The model's cgg, cdd and css are intrinsic, so the overlap and junction capacitances
(cgsol, cgdol, cjs, cjd) are added to them. R is the kit's typical rppd model (260 Ohm a square over a width
12 nm wider than drawn, and 70 Ohm um at the two ends), which tests/test_handcalc.py compares with an
ngspice run of the resistor within 1 %. The -3 dB frequencies are found numerically from these expressions.

These first-order expressions treat each path as one FVF and one mirror. The figures that the table compares
come from the nodal model of the whole cell (hatchsize.cdu.model.cell_network, the engine's model, doc/engine.md
section Model), which holds every device at its own point, the lead-lag network as a resistor and a capacitor
rather than a load on node A, and the booster loop. `python3 -m hatchsize.cdu.handcalc` evaluates both on the
operating point above, and tests/test_handcalc.py runs it again and compares this table with the cdu_ac bench
at tt, on the schematic netlist (alpha within 0.01, 1 - alpha within a factor of 1.5, bandwidth within 25 %).

| figure | estimate | first order | bench at tt | intermediate terms |
|---|---|---|---|---|
| alpha_p | 0.9947 | 0.9959 | 0.9947 | M3 drain error gds3 Zd3 = 0.13 %, Zd3 = 77 Ohm, booster gain 15.2, d3 5.1 mV under p |
| alpha_n | 0.9932 | 0.9932 | 0.9932 | common-gate gain G1/(gds1 + gds(source)) 20.9, follower gain 0.876, input resistance 127 Ohm |
| bw_p_mhz | 186.2 | 126.4 | 189.9 | gm(shunt) aF / 2 pi CA 429 MHz, node G pole 249 MHz, x pole 202 MHz |
| bw_n_mhz | 267.3 | 224.8 | 269.7 | gm(shunt) aF / 2 pi CA 429 MHz, node G pole 249 MHz, R 3.75 kOhm, C 285 fF |

The estimates are from `python3 -m hatchsize.handcalc` on revision 12a09a7, and the bench figures from
`hatchsize.handcalc.run_bench`, the cdu_ac deck under `ngspice -b` with the schematic netlist included, on the
same revision. The common-gate gain is the gain of M1 from node B to node A with node B driven; it sets the
input resistance, and it is not the loop gain, which section Loop gains gives (design review, finding 22,
asked which of the two the earlier label "FVF loop gain 21" meant). The first-order bw_p is 33 % low with the
3.75 kOhm network, as CA holds the whole lead-lag capacitor at frequencies where its resistor already parts it
from node A, and Cx takes the full gate capacitance of M7 and M8 while the drain of M7 moves with x; it is
kept to show the poles, and the engine does not use it.

The error of the n path has two terms at tt (revision 36a4307). The output conductance of the PMOS source takes
gds(mpn)/(gm5 aF) = 0.47 % of the signal as node A moves, and M5 takes gds5 times the input resistance,
0.22 %. The p path has the first term but not the second, because M3 sees the same drain voltage as M2, and
the output mirror adds gm8/gm7 - 1 = +0.29 %.

### Loop gains

The loop gains come from a nodal model of each loop (hatchsize.cdu.model on the solver `Network` of
hatchsize.network, with each FVF from hatchsize.fvf). Every device is its
gm, gmb and gds with its gate-source, gate-drain and gate-bulk capacitances and its junctions, and the drain
takes a part Cdg = 0.4 Cgs of the charge a gate swing moves (the charge partition of a saturated channel), so a
common-source device's transconductance is gm - s Cdg. That part falls to nothing as VDS falls to Vdsat, over
50 mV, because the booster device mbb runs 4 mV past the edge of saturation at tt. A source node takes the
model's css less cgs with its junction; in saturation the kit's model gives css under cgs, a transcapacitance
that this reciprocal model cannot hold, and that negative part is dropped (the tables carry no css, so the
engine's points have none either). The model is opened where
the bench opens it, and it is solved twice, with a voltage and with a current at the break, as the bench is,
so it gives the same Tian loop gain. Each FVF has the nodes A, G, B and the network's midpoint; the booster
loop has g9, d3, its tail bt, the load diode bl and the mirror nodes x and xc, with p held at ac ground by its
own FVF. On the schematic netlist at tt with bias 1 (`python3 -m hatchsize.handcalc` against `signoff sim
signoff/cddita.toml fvf_loop --schematic --corner tt --at bias=1`, both on revision 12a09a7):

| loop | gain at 100 kHz (dB), model / bench | unity gain (MHz), model / bench | phase margin (deg), model / bench |
|---|---|---|---|
| p, free | 43.13 / 43.08 | 149.2 / 147.1 | 67.6 / 71.0 |
| n, free | 43.13 / 43.08 | 151.2 / 151.8 | 70.1 / 71.6 |
| p, 350 fF | 43.13 / 43.08 | 131.6 / 132.7 | 55.2 / 55.1 |
| n, 350 fF | 43.13 / 43.08 | 134.2 / 136.4 | 56.5 / 55.8 |
| booster | 22.04 / 22.02 | 238.1 / 230.5 | 75.7 / 71.6 |

tests/test_handcalc.py holds the model to the bench there within 1 dB, 15 % and 5 degrees (12 degrees for the
booster loop). The loop gain is gm(shunt) aF / (gds(source) + gds1 gds(shunt) / G1) at low frequency: the
shunt device's current, through M1 into node A, meets only the PMOS source's 1.8 uS.

## Design review findings 3 and 4

Tracking under mismatch (finding 3) is met with |systematic| + 3 sigma of 0.034 for the p path and 0.039 for
the n path. The systematic part is 1 minus the mean and sigma the sample standard deviation of the 40 alpha
values that the mismatch runs of `signoff run signoff/cddita.toml` print at tt on the extracted netlist (p:
mean 0.9926, sigma 0.0088; n: mean 0.9899, sigma 0.0096). `make mc SAMPLES=300` on the same netlist gives
0.037 (p: mean 0.9924, sigma 0.0099) and 0.035 (n: mean 0.9915, sigma 0.0087), with the worst of 300 samples
at 0.037 and 0.031, and with Ib1 at 1.5 times typical 0.036 and 0.032 (worst 0.035 and 0.030). The hand
estimate of sigma (1.14 % and 1.02 %, section Sizing) is 15 % and 17 % above the 300-sample figures. The wider
shunt devices of the level-shifted FVF run at gm/ID 12 against 8 in the first CDU, which raised sigma from
0.0083 (both paths, 40 samples on the first CDU) and leaves less of the engine's target of 0.04.

The mirror drain voltages are held equal in both paths. On the n side z is held by the bench at the level
of node B of a replica FVF (section Testbenches), which is the voltage of node n (0.291 V each at tt, vag
0.29 V; 0.261 V on revision 36a4307). On the p side the regulated cascode holds d3 within 5.1 mV of p at tt (0.286 V
against 0.291 V; 4 mV on revision 36a4307), and its small-signal error gds3 Zd3 is 0.10 % at tt, under the 0.5 % of finding 4. The hand
value Zd3 = 1/(gm9 (1 + booster gain)) = 60 Ohm is compared by tests/test_handcalc.py with an AC current
injected at d3 in the bench with the cell flattened (`hatchsize.cdu.handcalc.drain_impedance`), within 25 %. The PMOS
mirror is cascoded at every corner.

## FVF window

Node B must lie between Vdsat(M2) and node A less Vdsat(M1), where node A is VGS(M2) + VGS(follower), and
node A itself must stay Vdsat(source) under vdd. The table gives the margins of node B against the lower
edge (B - Vdsat(M2)) and against the upper edge (A - B - Vdsat(M1)), in mV, from `python3 -m
hatchsize.handcalc --corner C --vdd V --temp T --bias K` on the schematic netlist of revision 36a4307, with
Vdsat as the model's vdss. The width of the window is the sum of the two.

| corner | bias 0.6 | bias 1 | bias 1.1 | bias 1.5 |
|---|---|---|---|---|
| tt | 111 / 183 | 95 / 237 | 91 / 247 | 77 / 284 |
| ss_hot | 65 / 106 | 43 / 178 | 38 / 192 | 20 / 242 |
| ff_cold | 140 / 202 | 125 / 244 | 122 / 252 | 110 / 281 |
| ss_cold | 144 / 395 | 130 / 438 | 127 / 446 | 115 / 475 |
| ff_hot | 52 / -83 | 37 / -17 | 33 / -3 | 16 / 45 |
| ss, 1.32 V, 125 C | 63 / 101 | 42 / 172 | 37 / 186 | 18 / 236 |
| ff, 1.32 V, 125 C | 50 / -87 | 36 / -22 | 32 / -8 | 14 / 39 |

Node B lies above Vdsat(M2) at every point, so the shunt devices and their copies are saturated at every
corner and bias current. With the currents the constant-gm core gives (1.5 at ff_hot, 1.1 at ss_hot, 0.6
at ss_cold) the window is open at every locked corner. At 125 C with fast transistors and Ib1 at 1.1 times
typical or lower, node A is too low and M1 runs in the linear region (17 mV at ff_hot, bias 1; 83 mV at
bias 0.6), which lowers the FVF loop gain; the locked rows at bias 1 still hold there (section Results). The
least margin of node A under vdd less Vdsat(mpp) is 87 mV, at ss_cold with bias 1.5. A smaller follower
lifts the upper edge at ff_hot but takes the same amount from node A's margin at ss_cold: with mfp and mfn
at 8/0.5 um (ng 2) the hand calculation gave -25 mV at ff_hot, bias 0.6, and 39 mV under vdd at ss_cold,
bias 1.5, with alpha_n 0.967 there (trial netlists of an earlier step of this repair, not kept). The choice
is left to the sizing engine, which must report both margins at each corner's own bias current.

Other devices leave saturation at the edges of the range (same runs). The follower sinks msp and msn run in
the linear region with fast transistors at 125 C (VDS 0.24 to 0.34 V against a Vdsat of 0.28 to 0.38 V), where
node G is lowest, so the followers carry somewhat less than Ib1 there. The cascode bias device mvs runs in the
linear region at ss_hot with bias 1 or more and at ff_hot with bias 1.1 or more, the cascode m7c with fast
transistors at 125 C (0.13 to 0.16 V against 0.18 to 0.22 V), and mba and mbb by up to 60 mV at 125 C with
bias 1.1 or more and mbb by up to 21 mV at ss_cold. The regulated cascode and the mirror still hold the
tracking rows at every corner.

## Bias current range

The first CDU lost tracking at the currents a constant-gm core gives it (design review finding 16). In
`signoff sim signoff/crossings.toml cdu_ac --schematic --at ib1=...` on revision 5a41a45, the first CDU
gave:

| corner | Ib1 (uA) | track_err_p | track_err_n | idd (uA) |
|---|---|---|---|---|
| ff, 1.08 V, 125 C | 8.75 | 0.0020 | 0.0145 | 176 |
| ff, 1.08 V, 125 C | 13.1 | 0.0559 | 0.0244 | 263 |
| ss, 1.08 V, 125 C | 13.1 | 0.0522 | 0.0319 | 259 |
| ff, 1.32 V, 125 C | 13.1 | 0.0405 | 0.0195 | 267 |

At 13.1 uA the shunt devices ran in the linear region (node B under Vdsat(M2) with the window shut), so
the 30 mV between p and d3 became a 3.5 % current error on the p side; the booster pair had no room for g9
(bt at 0.698 V, g9 at 0.541 V), because the booster load diode mbl (1/2 um) took 0.53 V; and node n moved
with the input while z was held. The level-shifted FVF keeps M2 to M5 saturated, so the copies no longer
depend on their drain voltages, and the regulated cascode only has to hold d3 against a saturated M3.

The part each change plays, from the schematic with one change undone at a time (cdu_ac bench through
`ngspice -b`, trial netlists made by a script that is not kept), as track_err_p / track_err_n and, for the
compensation, the peaking of p / n in dB:

| schematic | ff_hot, bias 1.5 | ss_hot, bias 1.5 | ss_cold, bias 1.5 | ss_cold, bias 0.6 |
|---|---|---|---|---|
| revision 36a4307 | 0.0040 / 0.0104 | 0.0115 / 0.0143 | 0.0216 / 0.0195 | 0.0084 / 0.0091 |
| shunt devices 6/1.5 um | 0.0142 / 0.0332 | 0.146 / 0.162 | 0.232 / 0.235 | 0.0160 / 0.0179 |
| PMOS sources a third as wide | 0.0042 / 0.0106 | 0.0172 / 0.0201 | 0.0404 / 0.0390 | 0.0082 / 0.0089 |
| M1 48/1 um | 0.0066 / 0.0246 | 0.0136 / 0.0296 | 0.0224 / 0.0294 | 0.0090 / 0.0227 |
| diodes and sinks 1/2 um | 0.0094 / 0.0105 | 0.0037 / 0.0143 | 0.0207 / 0.0195 | 0.0078 / 0.0090 |
| peaking, revision 36a4307 (dB) | 0.68 / 1.11 | 0.66 / 1.00 | 0.36 / 1.53 | 0.82 / 1.05 |
| peaking without the lead-lag network (dB) | 11.7 / 10.9 | 11.3 / 10.4 | 10.3 / 10.0 | 10.2 / 9.8 |

With the narrow shunt devices of the first CDU node A rises with the follower until its PMOS source leaves
saturation, so the level shift needs the wider shunt devices, and the wider PMOS sources hold node A at
ss_cold. The 48/1 um M1 doubles the n-path error at the hot corners and peaks by 1.7 to 3.8 dB with the same
network. The diodes at 1/2 um move the figures by less than 0.008 either way; 2/3 um is kept for the d3
offset at tt. The cost is 2 Ib1 in the followers, 17.5 uA at typical: the cell draws 192 uA at tt against
175 uA before, and 292 uA at 1.32 V, 125 C and bias 1.5 with fast transistors.

The rows of the project in signoff/cddita.toml keep the case: `cdu_track_p_ib_high` and
`cdu_track_n_ib_high` at every locked corner with bias 1.6, `cdu_track_p_mc_ib_high` and
`cdu_track_n_mc_ib_high` under 40 mismatch samples at ss_hot and ff_hot with bias 1.6, and
`cdu_bw_p_ib_low` and `cdu_bw_n_ib_low` at ss_cold with bias 0.6. The high bias was 1.5 up to revision
33d4b9c. The bias cell's core reaches 1.48 at ff_hot and 1.49 at ff_hot with 1.32 V by the engine's prediction
(doc/bias.md), so the rows at 1.5, and the peaking and loop rows with them, moved to 1.6. In the sign-off run
of revision 02c4ed4 they give, at 1.6: tracking 0.0383 (p) and 0.0331 (n) worst at ss_cold; under mismatch
0.0303 (p) and 0.0294 (n) worst at ss_hot; loaded loop margins 53.8 (p) and 52.1 (n) degrees at ff_cold; and
loaded peaking 1.97 dB (n) at ff_cold. The cell's devices did not change.

## Results

Extracted layout of this revision (engine sizes, 2 um fingers, vag 0.29 V, Ib1 9 uA, 3.75 kOhm network, 60.7
by 126.0 um, 7644 um2), `signoff run signoff/cddita.toml` with signoff 1.6c (five corners, and 40 mismatch
samples at tt, at ss_hot and at ff_hot); bias 1 unless named:

| row | limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | worst |
|---|---|---|---|---|---|---|---|
| cdu_track_p | at most 0.05 | 0.0062 | 0.0120 | 0.0031 | 0.0195 | 0.0075 | 0.0195 (ss_cold) |
| cdu_track_n | at most 0.05 | 0.0082 | 0.0112 | 0.0066 | 0.0160 | 0.0103 | 0.0160 (ss_cold) |
| cdu_bw_p (MHz) | at least 100 | 156.5 | 112.6 | 200.8 | 195.5 | 106.6 | 106.6 (ff_hot) |
| cdu_bw_n (MHz) | at least 100 | 198.5 | 132.5 | 271.1 | 273.8 | 123.0 | 123.0 (ff_hot) |
| cdu_track_p_mc | at most 0.05 | 0.0241 | | | | | 0.0241 (worst of 40) |
| cdu_track_n_mc | at most 0.05 | 0.0248 | | | | | 0.0248 (worst of 40) |
| cdu_track_p_ib_high, bias 1.5 | at most 0.05 | 0.0091 | 0.0192 | 0.0052 | 0.0334 | 0.0098 | 0.0334 (ss_cold) |
| cdu_track_n_ib_high, bias 1.5 | at most 0.05 | 0.0102 | 0.0166 | 0.0079 | 0.0284 | 0.0115 | 0.0284 (ss_cold) |
| cdu_track_p_mc_ib_high, bias 1.5 | at most 0.05 | | 0.0290 | | | 0.0203 | 0.0290 (ss_hot, worst of 40) |
| cdu_track_n_mc_ib_high, bias 1.5 | at most 0.05 | | 0.0280 | | | 0.0231 | 0.0280 (ss_hot, worst of 40) |
| cdu_bw_p_ib_low (MHz), bias 0.6 | at least 100 | | | | 126.6 | | 126.6 (ss_cold) |
| cdu_bw_n_ib_low (MHz), bias 0.6 | at least 100 | | | | 159.5 | | 159.5 (ss_cold) |
| cdu_peak_p (dB), bias 0.6 / 1 / 1.5 | at most 3 | 0.01 / 0.00 / 0.00 | 0.02 / 0.00 / 0.00 | 0.00 / 0.00 / 0.00 | 0.00 / 0.00 / 0.00 | 0.07 / 0.00 / 0.00 | 0.07 (ff_hot, 0.6) |
| cdu_peak_n (dB), bias 0.6 / 1 / 1.5 | at most 3 | 0.00 / 0.00 / 0.00 | 0.00 / 0.00 / 0.00 | 0.00 / 0.00 / 0.00 | 0.00 / 0.00 / 0.00 | 0.02 / 0.00 / 0.00 | 0.02 (ff_hot, 0.6) |
| cdu_peak_p_loaded (dB), bias 0.6 / 1 / 1.5 | at most 3 | 0.66 / 0.20 / 0.00 | 0.69 / 0.24 / 0.00 | 0.58 / 0.14 / 0.06 | 0.33 / 0.00 / 0.00 | 0.27 / 0.28 / 0.05 | 0.69 (ss_hot, 0.6) |
| cdu_peak_n_loaded (dB), bias 0.6 / 1 / 1.5 | at most 3 | 0.77 / 0.44 / 0.82 | 0.75 / 0.31 / 0.06 | 0.78 / 0.82 / 1.77 | 0.55 / 0.89 / 1.65 | 0.22 / 0.42 / 0.17 | 1.77 (ff_cold, 1.5) |
| cdu_pm_p (deg), free, bias 0.6 / 1 / 1.5 | at least 45 | 68.2 / 70.7 / 70.4 | 67.4 / 70.8 / 72.6 | 68.4 / 69.7 / 67.3 | 71.0 / 71.2 / 69.2 | 66.5 / 68.7 / 70.9 | 66.5 (ff_hot, 0.6) |
| cdu_pm_p (deg), 350 fF, bias 0.6 / 1 / 1.5 | at least 45 | 54.9 / 57.7 / 57.8 | 55.4 / 59.0 / 61.2 | 54.6 / 56.2 / 54.4 | 56.9 / 57.6 / 56.4 | 60.7 / 58.5 / 60.4 | 54.4 (ff_cold, 1.5) |
| cdu_pm_n (deg), free, bias 0.6 / 1 / 1.5 | at least 45 | 68.6 / 70.6 / 69.6 | 68.0 / 71.1 / 72.5 | 68.7 / 69.2 / 66.0 | 71.0 / 70.3 / 67.7 | 67.9 / 69.2 / 71.1 | 66.0 (ff_cold, 1.5) |
| cdu_pm_n (deg), 350 fF, bias 0.6 / 1 / 1.5 | at least 45 | 55.7 / 57.8 / 57.0 | 56.2 / 59.4 / 61.1 | 55.2 / 55.8 / 52.9 | 57.2 / 56.7 / 54.6 | 62.2 / 59.1 / 60.6 | 52.9 (ff_cold, 1.5) |
| cdu_pm_boost (deg), free, bias 0.6 / 1 / 1.5 | at least 45 | 75.1 / 75.8 / 77.1 | 79.6 / 83.6 / 90.2 | 73.5 / 73.7 / 73.9 | 77.8 / 80.9 / 86.1 | 77.2 / 79.4 / 83.0 | 73.5 (ff_cold, 0.6) |
| cdu_pm_boost (deg), 350 fF, bias 0.6 / 1 / 1.5 | at least 45 | 74.7 / 75.5 / 76.9 | 79.1 / 83.3 / 90.0 | 73.1 / 73.4 / 73.7 | 77.5 / 80.8 / 86.1 | 76.9 / 79.1 / 82.8 | 73.1 (ff_cold, 0.6) |
| zin_rp / zin_rn (Ohm), no limit | | 161 / 155 | 251 / 245 | 120 / 114 | 117 / 110 | 363 / 357 | |
| zin_rz (kOhm), no limit | | 59.6 | 66.1 | 52.7 | 54.4 | 64.9 | |

Every row of the cell is met at every corner and bias, with and without the filter load, and the run passes drc,
lvs, pex and both faults, with the spec group open only on the rows of parts not built yet. The least margin is
52.9 degrees (n loop, ff_cold, bias 1.5, loaded), the least bandwidth 106.6 MHz (bw_p, ff_hot, bias 1) and the
most peaking 1.77 dB (n, loaded, ff_cold, bias 1.5). The spec group of the run took 917 s on two cores.

The cell of revision 77a8b4f (Ib1 8.75 uA, vag 0.28 V, 2.25 kOhm network, chosen by the engine's first-order
bandwidth model) met the same rows with a least margin of 51.3 degrees, a least bandwidth of 104.4 MHz and at
most 1.26 dB of loaded peaking (its sign-off run). The whole-cell model of this revision (doc/engine.md, section
Model) reads each network's bandwidth closer to the bench, and with the resistor at each corner's own value the
engine takes 3.75 kOhm: against that cell bw_p rises from 142.6 to 156.5 MHz at tt and from 104.4 to 106.6 MHz
at ff_hot, and bw_n from 163.3 to 198.5 and from 116.0 to 123.0 MHz, with 1.6 degrees more least margin and
0.5 dB more loaded peaking at ff_cold with bias 1.5.

The rows before the loop compensation, on the extracted cell of revision f865301 (fvf_loop run on that
cell outside the tests; the peaking rows from its sign-off run):

| loop | free, worst (deg) | 350 fF, worst (deg) |
|---|---|---|
| p | 49.7 (ff_cold, 1.5) | 36.3 (ff_cold, 1.5) |
| n | 49.1 (ff_cold, 1.5) | 35.3 (ff_cold, 1.5) |
| booster | 70.8 (ff_cold, 0.6) | 69.8 (ff_cold, 0.6) |

and its loaded peaking read 2.51 to 4.12 dB (p) and 2.57 to 5.38 dB (n), over 3 dB at 12 and 14 of the 15
points.

The peaking figures of the sign-off run of revision ff9e188 (vag 0.27 V, 50 points a decade in cdu_ac, z
held through the replica VCVS) were 1.80 dB (p) and 2.45 dB (n) at ss_cold with bias 1, and 4.3 and 4.7 dB
with vag at 0.28 V, both from the replica's resonance at 525 MHz (section Testbenches). The cell of ff9e188
at vag 0.27 V on the cdu_peak bench (`signoff sim signoff/cddita.toml cdu_peak --at bias=0.6,1,1.5` on the
extracted layout of revision f865301, with only sizes.toml's vag changed) gives:

| row, vag 0.27 V | tt | ss_hot | ff_cold | ss_cold | ff_hot | worst |
|---|---|---|---|---|---|---|
| cdu_peak_p (dB), bias 0.6 / 1 / 1.5 | 1.36 / 0.93 / 0.75 | 1.48 / 1.01 / 0.67 | 1.25 / 0.87 / 0.83 | 0.93 / 0.64 / 0.66 | 1.73 / 1.20 / 0.82 | 1.73 (ff_hot, 0.6) |
| cdu_peak_n (dB), bias 0.6 / 1 / 1.5 | 1.58 / 1.28 / 1.34 | 1.65 / 1.25 / 1.03 | 1.55 / 1.39 / 1.70 | 1.25 / 1.25 / 1.52 | 1.78 / 1.50 / 1.21 | 1.78 (ff_hot, 0.6) |
| cdu_peak_p_loaded (dB), bias 0.6 / 1 / 1.5 | 3.93 / 3.48 / 3.54 | 3.84 / 3.18 / 2.78 | 3.97 / 3.73 / 4.13 | 3.55 / 3.54 / 3.89 | 2.76 / 3.07 / 2.70 | 4.13 (ff_cold, 1.5) |
| cdu_peak_n_loaded (dB), bias 0.6 / 1 / 1.5 | 4.25 / 4.03 / 4.43 | 4.08 / 3.57 / 3.40 | 4.39 / 4.51 / 5.38 | 4.09 / 4.49 / 5.05 | 2.87 / 3.50 / 3.29 | 5.38 (ff_cold, 1.5) |

The move of vag from 0.27 to 0.28 V lowers the peaking by 0.06 dB or less unloaded and by 0.31 dB or less
loaded, most at ff_hot with bias 0.6, and raises it nowhere by more than 0.02 dB.

The rows at the ends of the bias range and under mismatch are met as before the engine. Against the hand-sized
cell of revision 36a4307 the longer PMOS rows add 31 fF of wiring to each node A (103 fF against 72 fF), and
bw_p at ff_hot falls from 126 to 123 MHz.

Schematic netlist of revision 36a4307, `signoff sim signoff/crossings.toml cdu_ac --corner C --schematic --at bias=0.6,1,1.5`, as alpha_p / alpha_n, bw_p / bw_n (MHz) and idd (uA). The last two rows are 1.32 V at
125 C, outside the locked corners:

| corner | bias 0.6 | bias 1 | bias 1.5 |
|---|---|---|---|
| tt | 0.9983 / 0.9944, 149 / 167, 116 | 0.9960 / 0.9933, 232 / 274, 192 | 0.9937 / 0.9919, 332 / 401, 287 |
| ss_hot | 0.9952 / 0.9924, 113 / 123, 115 | 0.9916 / 0.9901, 168 / 190, 191 | 0.9885 / 0.9857, 226 / 268, 283 |
| ff_cold | 1.0014 / 0.9958, 184 / 214, 118 | 0.9991 / 0.9950, 293 / 361, 195 | 0.9973 / 0.9943, 422 / 523, 291 |
| ss_cold | 0.9916 / 0.9909, 188 / 222, 113 | 0.9864 / 0.9873, 299 / 366, 187 | 0.9784 / 0.9805, 419 / 506, 278 |
| ff_hot | 0.9980 / 0.9832, 103 / 110, 117 | 0.9953 / 0.9904, 153 / 171, 194 | 0.9960 / 0.9896, 206 / 241, 288 |
| ss, 1.32 V, 125 C | 0.9990 / 0.9939, 114 / 123, 117 | 0.9970 / 0.9928, 166 / 186, 194 | 0.9963 / 0.9910, 223 / 261, 289 |
| ff, 1.32 V, 125 C | 1.0001 / 0.9829, 105 / 112, 118 | 0.9980 / 0.9915, 157 / 176, 196 | 0.9974 / 0.9917, 210 / 251, 292 |

On revision 36a4307 extraction lowered the bandwidth by about a fifth: at ff_hot with bias 1, 126 / 139 MHz
against 153 / 171 MHz on the schematic. On this revision the wiring adds 100 fF to each node A, 50 and 51 fF to
the nodes G, 59 and 47 fF to p and n and 75 fF to x (`hatchsize wiring` on the extraction of `make target
TARGET=cddita`), against an allowance of 101, 99, 46, 46, 59, 43 and 70 fF that the engine took from the layout
generator's report of the same layout (doc/engine.md, section Wiring allowance).

## Crossings

`make crossings` runs the cdu_ac bench on the extracted layout at nine further corners (slow transistors
with fast passives and the reverse, each at 1.08 V and 1.32 V, hot and cold, and 1.32 V at 125 C with fast
passives), each at bias 0.6, 1 and 1.5, and judges every cdu row on all 27 runs (signoff sim, not a
sign-off). In its run on revision 36a4307 every tracking row holds, worst 0.0273 (p) and 0.0237 (n) at ss,
1.08 V, -40 C with bias 1.5, and both peaking rows hold, worst 1.60 dB (p, ff, 1.32 V, 125 C, bias 0.6) and
2.27 dB (n, ff, 1.32 V, -40 C, bias 1.5). The bandwidth rows miss at the five hot crossings with bias 0.6:
86 to 93 MHz with fast transistors and 89 to 99 MHz with slow ones. A constant-gm core is not expected to
give 0.6 times typical when hot (about 1.1 at ss_hot and 1.5 at ff_hot); at bias 1 the same crossings give
129 to 149 MHz, and at bias 1.5 168 to 210 MHz. The bias cell's own currents at each crossing will replace
the fixed factors. The extracted cell draws 118 uA, 196 uA and 292 uA at ff, 1.32 V and 125 C with fast
passives and bias 0.6, 1 and 1.5 in that run, and 117, 194 and 289 uA with slow transistors.

All three benches were run at the same nine crossings on this revision (`signoff sim signoff/crossings.toml
cdu_ac cdu_peak fvf_loop --corner CROSSINGS --samples 0 --at bias=0.6,1,1.5`, what `make crossings` runs). Every
loop margin holds, worst 50.7 degrees (p) and 48.7 degrees (n) loaded and 63.4 and 61.9 degrees free, all at
ff, 1.32 V, -40 C with slow passives and bias 1.5, and 73.1 degrees for the booster loop at the same crossing
with bias 0.6. Every tracking row holds, worst 0.0334 (p) and 0.0284 (n) at ss, 1.08 V, -40 C with bias 1.5, and
every peaking row, worst 0.89 dB (p, loaded, ss, 1.32 V, 125 C with fast passives, bias 0.6) and 2.69 dB (n,
loaded, ff, 1.32 V, -40 C with slow passives, bias 1.5). The bandwidth rows miss at the five hot crossings with
bias 0.6, 74 to 82 MHz (p) and 81 to 89 MHz (n); at bias 1 the same crossings give 109 to 114 MHz (p) and 125 to
133 MHz (n), and at bias 1.5 139 to 149 MHz and 174 to 199 MHz.

The crossing of fast transistors with slow resistors at -40 C and 1.32 V binds the loops, because the slow
resistor is 9 % over typical there while the fast transistors raise the crossover. With the engine's resistor
taken at typical at every point, the cell sized at 4.25 kOhm read 3.32 dB of loaded peaking (n) and 45.5
degrees of loaded margin there with bias 1.5 (the same runs on that cell, outside the tests). The engine now
takes each point's resistor corner and holds the loops at that crossing and at slow transistors with fast
resistors at 125 C and 1.32 V (doc/engine.md, section Targets), which gives 3.75 kOhm.
