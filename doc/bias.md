# Bias cell

The bias cell makes every current and reference of the CD-DITA from one constant-gm core. The core is a beta
multiplier built from copies of the transconductor's PMOS input device, at its length (0.26 um) and current
density, so that the gm of the input pair follows 1/R of one rppd resistor over the corners. Every device of the
core and of the references is cascoded, and the core's current moves by less than 0.5 % between 1.08 V and
1.32 V. A start-up circuit pulls the core out of its zero-current state. The analog ground vag comes from a
resistive divider of the supply through a flipped voltage follower (FVF) that copies the cdu's input node, with
a lead-lag network of its own on node A.

The cell is generated from the `[bias]` section of sizes.toml, which the engine writes (hatchsize.bias.size).
Its schematic is xschem/bias.sch (xschem/gen_cdu.py `--cell bias`), its layout layout/bias.py.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| itune | current in | tuning current, sunk by the NMOS diode mit; mits, a sixteenth of mit with its drain on vtail, adds somewhat more than itune/16 to the tail reference, because the two work at different VDS; open at nominal bias |
| ib1 | current out | cascoded NMOS sink that draws Ib1 out of the cdu's ib1 pin |
| vb | voltage out | gate of the cdu's M1 devices: a diode copy of M1 (mvb) at M1's current density with its source on vag, so that the cdu's node B sits at vag |
| vag | voltage out | analog ground, node B of the replica FVF |
| vtail | voltage out | gate of the transconductor's PMOS tail: the diode mtr, a copy of the core's PMOS device |
| vpcas | voltage out | gate of every PMOS cascode, the tail's included |
| vload | voltage out | gate of the transconductor's NMOS loads: the diode mlr fed by a copy of the tail reference |
| vcmfb | voltage out | gate of the CMFB's PMOS tail: the diode mcr |

## Circuit

| group | devices | function |
|---|---|---|
| core | mpa, mpb, mpac, mpbc, mna, mnb, mnac, mnbc, rcore | mpa (1 finger of 2/0.26 um) and mpb (4 fingers) at equal currents; rcore in the source of mpb sets the difference of their VSG to I R. Both diodes are wide-swing (gate on the cascode's drain) |
| cascode bias | mpcb, mncs, rpcas, mncb, mpcs, mpcsc, rncas | a copy of each cascode on a resistor, so that every cascoded device sees VDS = I R (0.2 V PMOS, 0.12 V NMOS at tt) |
| start-up | msu1 to msu4 | msu1 (0.5/20 um) pulls node su high while vncas is low; msu3 and msu4 then pull vgp and vpcas down. msu2 pulls su low once vncas is up |
| ib1 and vb | mib, mibc, mvbp, mvbpc, mvb | Ib1 sink and the vb diode |
| vag reference | rtop, rbot, mvrp, mvrpc, mvr, mvsp, mvspc, msd, mvrs | the divider sets vtap = vdd/4; the diode mvr makes vr = vtap + VGS, and its current is taken back out of vtap by mvrs, a mirror of msd fed by a copy of mvrp, so the divider carries no net current |
| vag replica | marp, marpc, m1r, m2r, rlead, mccr | plain FVF: m1r (gate vr, source vag), m2r (drain vag, gate on node A, ar), lead-lag network rlead and the NMOS gate capacitor mccr on node A |
| references | mtr, mtrc, mts, mtsc, mit, mits, mlp, mlpc, mlr, mcr, mcrc, mcs, mcsc | tail, load and CMFB references and the itune mirror |

vag is a fixed fraction of the supply (0.29 V at 1.2 V, 0.27 V at 1.08 V, 0.32 V at 1.32 V). A reference of the
devices alone would move with the threshold. It would then rise at ss_cold, where the transconductor's tail
has the least headroom, or fall at ff_hot, where the cdu's window is narrowest (42 mV above vag, sizes.toml of
the cdu). The divider's sixteen strips are equal (36.65 um each), twelve above the tap and four below.

The vb diode draws its current from vag, so m2r sinks it beside the replica's own. vag is loaded with 300 fF
(the CMFB's reference gates and the wiring of the block, the engine's estimate until the block is extracted)
and vb with 252 fF (the cdu's m1p and m1n gates at tt and 50 fF of wiring). The replica runs at about 2 uA
through marp (L = 1.04 um, 0.43 of a core unit at tt by the engine's model), against 36 uA in a cdu sensor. The cdu's lead-lag network
therefore does not carry over, and the engine sizes the replica's own network.

## Sizing

`hatchsize size` sizes the bias cell after the cdu, from `[bias]` of the spec file:

1. The input device is a whole number of core units (input_units = 8, so 8 fingers of 2/0.26 um). Its current
   gives gm = 494 uA/V at tt, which is Gm = 247 uA/V.
2. The core unit (mpa) is an eighth of it, mpb core_ratio = 4 units. rcore comes from the drop that mpa's VSG
   leaves over mpb's at the unit current. It is then trimmed on the predicted gm of the input device, since the
   tail reference does not copy the core exactly.
3. The mirror ratios: Ib1 from the cdu's ib1_ua (8 of 4 fingers), and the vb diode at the cdu's M1 current
   density (3 fingers).
4. The divider: the fewest strips whose vag at tt lies within 5 mV of the cdu's vag, after the predicted offset
   of the replica.
5. The lead-lag network: the smallest capacitor, then the shortest resistor, whose predicted vag loop margin is
   at least 55 degrees at every corner and crossing (20 um of rppd, 4 fingers of 2/2 um).

The model (hatchsize.bias.model) takes every device from the gm/ID tables at its own VDS and VSB. It solves the
node voltages of the core with its cascodes at the current of mpb, and finds the current at which mpa's VSG
equals I R plus mpb's. It then follows each mirror output through its cascode. At every corner and crossing it
predicts the core current, Ib1, the tail, the gm of the input device at half the tail, vag, the supply current
with Ib1, and the vag loop. The loop model is hatchsize.fvf.loop_network with the vb diode and its load on node B.

hatchsize.cddita.size feeds the core current at each of the cdu's points, over its value at tt, to the cdu's
sizing as that point's bias (doc/engine.md, section Targets). The core runs at 0.71 to 1.49 times typical over
the corners and crossings. The cdu's rows at other currents are held at 0.6 and 1.6, which span that range with
room for the extracted cell. A point outside it would be listed as a miss of the bias cell.

Sizes of revision 02c4ed4: core 4.63 uA at tt, input device 37.5 uA, rcore 16.09 kOhm, Ib1 9.45 uA, supply
58.2 uA at tt with Ib1 (86.7 uA at ff_bcs_hot_1v32, the highest), no target missed.

## Benches

| bench | figures | setup |
|---|---|---|
| startup | core_ratio_fast, core_ratio_slow, drift_fast, drift_slow | the cell alone, ib1 on vdd, vb and vag loaded. The supply ramps from 0 V in 1 us and runs 20 us more, then in 10 ms and runs 1 ms more. Ib1 at the end over the engine's predicted Ib1 at that corner (sizes.toml), and the change of Ib1 over the second half of the time after the ramp over the same prediction. Ib1 is a fixed mirror of the core, so the ratio is the core's. The post script benches/core_ratio.py computes both |
| gm_track | gm_ua_v, gm_stage_ua_v, idd_ua, vag_v | the cell feeds a copy of the input device at half the tail current (8 fingers of tail and cascode at vtail and vpcas, the node between the pair's sources held at AC ground), gate at vag plus AC 1, drain held at vag; gm at 100 kHz. idd_ua is the cell's supply with Ib1, the copies left out |
| vag_loop | pm_vag_deg, gain_vag_db, ugf_vag_mhz | the cell with vb and vag loaded; hatchsize.loop opens the replica's loop at the gate of m2r (net ar) with a Tian probe |

The decks that read a core current run with reltol 1e-6, vntol 1e-10 and abstol 1e-15.

| row | figure | limit | kind |
|---|---|---|---|
| startup | startup.core_ratio_fast | 0.8 to 1.2 | project |
| startup_slow | startup.core_ratio_slow | 0.8 to 1.2 | project |
| startup_drift, startup_slow_drift | startup.drift_fast, drift_slow | at most 0.001 | project |
| vag_pm | vag_loop.pm_vag_deg | at least 45 degrees | project |
| gm_track | gm_track.gm_stage_ua_v | 212.5 to 287.5 uA/V | stretch; the locked gm row comes with the transconductor |
| vag_gain, bias_idd, bias_vag | gain, supply, vag | none | stretch, for the engine's comparison |

## Results

Extracted layout, sign-off run of revision 02c4ed4 (`signoff run signoff/cddita.toml`), against the engine's
predictions in sizes.toml:

| corner | core current over prediction, 1 us / 10 ms ramp | Gm predicted / extracted (uA/V) | vag predicted / extracted (V) | supply predicted / extracted (uA) | vag loop predicted / extracted (deg) |
|---|---|---|---|---|---|
| tt | 0.987 / 0.987 | 247.0 / 245.3 | 0.2922 / 0.2923 | 58.2 / 57.7 | 60.0 / 55.7 |
| ss_hot | 0.987 / 0.987 | 220.2 / 216.0 | 0.2650 / 0.2650 | 61.2 / 60.6 | 57.9 / 54.9 |
| ff_cold | 0.977 / 0.977 | 277.2 / 274.4 | 0.3186 / 0.3187 | 58.8 / 58.0 | 64.4 / 57.0 |
| ss_cold | 0.988 / 0.988 | 229.8 / 226.8 | 0.2731 / 0.2730 | 42.7 / 42.3 | 64.0 / 56.9 |
| ff_hot | 0.989 / 0.989 | 278.8 / 278.3 | 0.2571 / 0.2573 | 84.3 / 84.2 | 63.3 / 57.8 |

Every startup, drift and vag_pm row is met. The drift is 7e-7 to 1.0e-4 after the fast ramp and under 3e-7 after
the slow one. The residue after the fast ramp changes from one extraction of the layout to the next: at ff_cold it
was 1.8e-4 in the CI run of revision a8c0b00, whose layout is the same. Gm spans 216.0 to 278.3 uA/V, inside the gm
row's window at every corner. The extracted core current lies 1.1 to 2.3 % under the prediction, and the extracted
loop margin 3 to 8 degrees under it. The loop gain at 100 kHz is 38.1 to 48.8 dB. tests/test_default.py holds these
comparisons at tt, ss_hot and ff_hot (core current and Gm within 25 %, vag within 10 mV, supply within 25 %, margin
within 10 degrees), and so does `hatchsize check --cell bias` on the output of `signoff sim` of the three benches.

### The cdu at the bias cell's vag and current

The cdu's own benches hold vag at 0.29 V at every corner, while the bias cell gives a quarter of the supply. The
cdu was therefore run at each corner with the bias cell's extracted vag and its predicted core current
(`signoff sim signoff/cddita.toml cdu_ac cdu_peak fvf_loop --corner C --at bias=B --at vag=V` on the extracted
layout of revision 02c4ed4):

| corner | bias, vag (V) | track_err p / n | bw p / n (MHz) | loaded peaking p / n (dB) | loaded margin p / n (deg) |
|---|---|---|---|---|---|
| tt | 1, 0.2923 | 0.0062 / 0.0082 | 156.5 / 198.6 | 0.20 / 0.44 | 57.7 / 57.8 |
| ss_hot | 1.09, 0.2650 | 0.0126 / 0.0124 | 118.8 / 142.2 | 0.18 / 0.25 | 59.5 / 59.8 |
| ff_cold | 0.96, 0.3187 | 0.0033 / 0.0065 | 193.5 / 259.4 | 0.17 / 0.77 | 56.1 / 55.9 |
| ss_cold | 0.713, 0.2730 | 0.0136 / 0.0122 | 145.8 / 191.8 | 0.19 / 0.52 | 57.5 / 57.5 |
| ff_hot | 1.48, 0.2573 | 0.0064 / 0.0125 | 134.7 / 168.2 | 0.05 / 0.18 | 60.2 / 60.5 |

Every cdu row holds there. The cdu engine still sizes and predicts the cdu at a vag of 0.29 V at every point.

### Crossings

The startup, gm_track and vag_loop benches at the nine crossings of `signoff/crossings.toml` (what `make
crossings` runs for the bias cell, `signoff sim signoff/crossings.toml startup gm_track vag_loop --corner
CROSSINGS --samples 0` on the extracted layout of revision 02c4ed4):

| crossing | core current over prediction | Gm (uA/V) predicted / extracted | vag loop (deg) | supply (uA) |
|---|---|---|---|---|
| ss_bcs_cold_1v08 | 0.981 | 275.8 / 269.4 | 56.4 | 55.6 |
| ss_bcs_cold_1v32 | 0.979 | 276.4 / 273.4 | 56.1 | 57.5 |
| ss_bcs_hot_1v08 | 0.986 | 264.3 / 255.6 | 54.8 | 79.4 |
| ss_bcs_hot_1v32 | 0.986 | 265.6 / 263.8 | 54.6 | 81.7 |
| ff_wcs_cold_1v08 | 0.986 | 230.4 / 228.7 | 57.7 | 43.1 |
| ff_wcs_cold_1v32 | 0.984 | 230.9 / 229.5 | 57.5 | 44.7 |
| ff_wcs_hot_1v08 | 0.990 | 233.3 / 234.4 | 58.9 | 65.0 |
| ff_wcs_hot_1v32 | 0.987 | 235.1 / 237.0 | 68.3 | 66.9 |
| ff_bcs_hot_1v32 | 0.985 | 280.8 / 282.5 | 65.2 | 86.5 |

Every startup, drift and vag_pm row holds there too, and Gm stays inside 212.5 to 287.5 uA/V (228.7 to 282.5).
At ss transistors with fast passives and 125 C, Gm moves by 3.2 % from 1.08 V to 1.32 V while the core moves by
0.1 % (section Supply step): the gm_track bench's cascoded tail copy has about 0.26 V for both of its devices at
1.08 V there, and leaves saturation. That belongs to the transconductor's tail, which runs its tail device in
the linear region with its reference held at the same VSD (architecture, section Circuit plan, Bias).

### Supply step

The core current at the four crossings that differ only in supply (schematic netlist,
`python3 -m hatchsize.bias.handcalc --corner NAME` on revision 02c4ed4):

| process, passives, temperature | 1.08 V to 1.32 V, ngspice | model |
|---|---|---|
| ss, fast, -40 C | -0.26 % | -0.25 % |
| ss, fast, 125 C | +0.14 % | +0.06 % |
| ff, slow, -40 C | -0.26 % | -0.20 % |
| ff, slow, 125 C | +0.41 % | +0.56 % |

With PMOS cascodes of 1 um and the NMOS mirror at 2 um (revision dfde717) the core moved by -1.5 % at ss, fast
passives and 125 C. There vpcas sat at 0.12 V at 1.08 V, where the sink mncs of its diode leaves saturation, and
vpcas then moved with the supply. The cascodes were shortened to 0.5 um and the mirror lengthened to 3 um. In a
sweep of both lengths on that revision's sizes, 0.5 um and 3 um gave the least worst case.

### Start-up

After both ramps the core settles within 2 % of its predicted current at every corner and crossing. With the
start-up devices removed (the no_startup fault, tests/faults/no_startup.patch), the schematic netlist stays at
3.3e-6 of its current at ss_cold and 4.1e-4 at ff_cold after the 1 us ramp. The extracted layout, however,
starts at every corner (core ratio 0.977 to 0.987 in the fault run of the sign-off run above). Its wiring
capacitances couple enough of the ramp into the core to start it. The fault therefore stays a listed miss
(signoff/pending, cddita:faults:no_startup), and the start-up circuit is kept as it is.

## Hand calculation

`python3 -m hatchsize.bias.handcalc --corner NAME` runs one operating point of build/netlist/bias.spice with the
loads of the benches and prints the model beside it. It also takes the vag loop from the model a second time,
with ngspice's device figures in place of the tables'. On revision 02c4ed4:

| corner | core (uA) model / ngspice | Ib1 (uA) | supply (uA) | vag (V) | loop (deg), tables / ngspice devices |
|---|---|---|---|---|---|
| tt | 4.626 / 4.634 | 9.451 / 9.482 | 58.23 / 58.60 | 0.2922 / 0.2923 | 60.0 / 60.2 |
| ss_hot | 5.053 / 5.059 | 10.42 / 10.43 | 61.17 / 61.41 | 0.2650 / 0.2650 | 57.9 / 57.7 |
| ff_cold | 4.441 / 4.435 | 9.079 / 9.044 | 58.85 / 59.04 | 0.3186 / 0.3186 | 64.4 / 64.6 |
| ss_cold | 3.298 / 3.305 | 6.721 / 6.742 | 42.72 / 42.94 | 0.2731 / 0.2730 | 64.0 / 61.0 |
| ff_hot | 6.856 / 6.908 | 14.54 / 14.61 | 84.31 / 85.44 | 0.2571 / 0.2573 | 63.3 / 63.9 |

## Layout

layout/bias.py draws the cell with the cdu's layout library: the kit's SG13_dev PCells (rppd included), a ptap
ring round the NMOS devices, an ntap ring in NWell round the PMOS devices, and every port labelled on Metal3 in
the top cell. The core pairs mpa/mpb and mna/mnb are interleaved, each in one row. The strips of a resistor
chain lie side by side, joined by short Metal1 links. The cell is 67.4 by 175.7 um (11 849 um2), and DRC, LVS
and extraction pass in the sign-off run above. The resistor strips (about 720 um of 0.5 um rppd) and the long
NMOS devices take most of it, which leaves little of the 20 000 um2 that the area row allows the whole block.

## Open items

- cddita:faults:no_startup: the extracted cell starts without its start-up devices (section Start-up).
- The transconductor's gm row (cddita:spec:gm) is judged once the transconductor exists; gm_track is the bias
  cell's own figure until then.
- The divider's upper and lower strips lie in two blocks, not interleaved, so a gradient across the block moves
  the ratio.
- The cell draws 58 uA at tt, above the 45 uA of the first budget (30 uA core and references, 15 uA replica).
