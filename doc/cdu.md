# CDU

The current differencing unit senses the currents entering p and n at a low impedance and delivers
Iz = alpha_p Ip - alpha_n In at z. Each input is the source node B of a flipped voltage follower (FVF): M1
is the common-gate device with its gate at vb, M2 (p side) or M5 (n side) is the shunt device whose gate is
node A, and a PMOS source of 4 Ib1 feeds node A. An input current that enters B is taken by the shunt device,
so its gate voltage carries the signal to the copies M3 and M4.

M4 copies M5 straight into z. M3 copies M2 into node d3, which a regulated cascode holds at the voltage of
p. The PMOS pair mba and mbb compares p with d3 and drives the gate of the cascode M9, which passes the M3
current to the diode x of the cascoded PMOS mirror M7, M7c, M8 and M8c. The mirror returns the current to z
with the sign of Ip, so the p path has two mirror poles and the n path one.

The cell holds no ideal element. Until the bias cell exists the bench feeds Ib1 from a current source and
makes vb from a diode copy of M1 carrying 4 Ib1 on the analog ground vag = 0.26 V, so node B sits near vag.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground, NMOS bulk |
| ib1 | input | bias current Ib1 = 8.75 uA into the diode mpr |
| vb | input | gate bias of M1 (both sides), vag + VGS(M1) |
| p | input | current input, alpha_p to z |
| n | input | current input, -alpha_n to z |
| z | output | current output, to be held at vag |

## Devices

Sizes are taken from sizes.toml, which the schematic generator and the layout script read. Widths are totals
over ng fingers. The operating point is from `python3 -m hatchsize.handcalc` at tt (1.2 V, 27 C), on the
schematic netlist with the bench bias.

| device | type | W/L (um) | ng | function | ID (uA) | gm/ID (1/V) |
|---|---|---|---|---|---|---|
| mpr | pmos | 8/2 | 2 | Ib1 diode | 8.75 | 8.2 |
| mpp, mpn | pmos | 32/2 | 8 | 4 Ib1 into node A | 35.2 | 8.2 |
| mpt | pmos | 16/2 | 4 | 2 Ib1, booster tail | 17.4 | 8.2 |
| m1p, m1n | nmos | 48/1 | 12 | FVF common gate | 35.2 | 19.7 |
| m2p, m5n | nmos | 6/1.5 | 4 | FVF shunt | 35.2 | 8.0 |
| m3p, m4n | nmos | 6/1.5 | 4 | copies of the shunt devices | 35.2 | 8.0 |
| m9 | nmos | 32/0.3 | 8 | regulated cascode on d3 | 35.2 | 22.4 |
| mba, mbb | pmos | 16/0.5 | 4 | booster pair, p against d3 | 8.7 | 17.1 |
| mbl, mbo | nmos | 1/2 | 1 | booster load mirror | 8.7 | 6.0 |
| mvs, mvc | nmos, pmos | 1/2, 1/1 | 1 | bias of the PMOS cascode gate vc | 8.4 | 6.1, 4.4 |
| m7, m8 | pmos | 20/0.75 | 4 | output mirror | 35.2 | 9.8 |
| m7c, m8c | pmos | 20/0.3 | 4 | output mirror cascodes | 35.2 | 13.4, 13.9 |

The cell draws 175 uA from vdd at tt: Ib1 itself, 4 Ib1 in each sensor and in each side of the output
mirror, 2 Ib1 in the booster and about Ib1 in the cascode bias.

## Sizing

The mirror devices are sized for mismatch first. The gain error of a pair is the relative change of gm, which
is k (gm/ID) sqrt(2) sigma(VT), where sigma(VT) = 3.9 mV um / sqrt(WL) for the kit's NMOS, 2.2 mV um /
sqrt(WL) for its PMOS, and k = d ln gm / d ln ID lies between 0.5 in strong inversion and 1 in weak
inversion (0.6 is taken at gm/ID = 8). With W/L = 6/1.5 and gm/ID = 8 this gives 0.88 % for M2 and M3 and
for M4 and M5, and 0.47 % for M7 and M8 (20/0.75, gm/ID = 9.8). The p path then has 1.0 % and the n path
0.88 %, so 3 sigma stays near 0.03 with room for the systematic error inside 0.04.

The length of the shunt devices sets the bandwidth at the hot corners, where the threshold falls and node B
moves below Vdsat(M2). L = 1.5 um keeps the sigma above and cuts the gate capacitance on node A by
30 % against L = 2 um (cgg of 67 fF against 95 fF for each device, from `python3 -m hatchsize.handcalc` at tt
on each size). The extracted bandwidth at ss_hot rose
from 91 MHz (6/2) to 129 MHz (6/1.5) in `signoff run signoff/cddita.toml` on each size with the same layout
script; the run of the 6/2 size was made before this change and is not kept.

M1 is wide (gm/ID near 20) so that its Vdsat is close to the weak-inversion floor, which leaves the most room
between node B and node A. The PMOS sources are long (L = 2 um) for a high output resistance at node A,
which sets the FVF loop gain.

## Hand calculation

The small-signal model of one FVF, with G1 = gm1 + gmb1 + gds1 and gA = gds1 + gds(source) at node A, gives
the current of the copy over the input current as

    H(s) = gm(copy) / (gm(shunt) + gds(source) + s CA + (gds(shunt) + s CB)(gA + s CA) / G1)

where CA holds the gates of the shunt device and its copy and the drains at node A, and CB the drain of the
shunt device and the source of M1. The charge for CA is drawn from the input through M1, so the first pole
lies near gm(shunt)/(2 pi CA). The n path is H(s) of the n side. On the p side the booster holds d3 at p,
so the output conductance of M2 and M3 cancels, and the mirror adds a pole at gm7/(2 pi Cx), where Cx holds
the gates of M7 and M8 and the drains of M7c and M9. The -3 dB frequencies are found numerically from these
expressions. `python3 -m hatchsize.handcalc` evaluates them on the operating point above, and
tests/test_handcalc.py runs it again and compares this table with the cdu_ac bench at tt, on the schematic
netlist (alpha within 0.01, 1 - alpha within a factor of 1.5, bandwidth within 25 %).

| figure | estimate | bench at tt | intermediate terms |
|---|---|---|---|
| alpha_p | 0.9976 | 0.9969 | M3 drain error gds3 Zd3 = 0.095 %, Zd3 = 59 Ohm, booster gain 20 |
| alpha_n | 0.9935 | 0.9935 | FVF loop gain 23, input resistance 154 Ohm |
| bw_p_mhz | 204 | 251 | node A pole 331 MHz, x pole 250 MHz |
| bw_n_mhz | 414 | 396 | node A pole 331 MHz |

The estimate of bw_p is 19 % low, because Cx is taken as the full gate capacitance of M7 and M8 while the
drain of M7 moves with x. The bench figures are from `ngspice -b` of benches/cdu_ac.spice with the schematic
netlist included, at tt.

The error of the n path has two terms at tt. The output conductance of the PMOS source takes
gds(mpn)/gm5 = 0.43 % of the signal as node A moves, and M5 takes gds5 times the input resistance, 0.24 %,
since it runs at VDS = 0.256 V, close to its Vdsat of 0.225 V. The p path has the first term but not the
second, because M3 sees the same drain voltage as M2, and the output mirror adds gm8/gm7 - 1 = +0.26 %.

## Design review findings 3 and 4

Tracking under mismatch (finding 3) is met with |systematic| + 3 sigma of 0.033 for the p path and 0.032 for
the n path. The systematic part is 1 minus the mean and sigma the sample standard deviation of the 40 alpha
values that the mismatch runs of `signoff run signoff/cddita.toml` print at tt on the extracted netlist (p:
mean 0.9920, sigma 0.0083; n: mean 0.9931, sigma 0.0083). `make mc SAMPLES=300` on the same netlist gives
0.036 (p: mean 0.9930, sigma 0.0095) and 0.033 (n: mean 0.9913, sigma 0.0080), with the worst of 300 samples
at 0.037 and 0.038. The hand estimate above (1.0 % and 0.88 %) is 5 % and 10 % above the 300-sample sigma.

The mirror drain voltages are held equal in both paths. On the n side z is held by the bench at the source
of a replica FVF (a copy of M1 and M2 at 4 Ib1), which is the voltage of node n (0.256 V each at tt). On the
p side the regulated cascode holds d3 within 2 mV of p at tt (0.254 V against 0.256 V), and its small-signal
error gds3 Zd3 is 0.095 % at tt, under the 0.5 % of finding 4. The hand value Zd3 = 1/(gm9 (1 + booster
gain)) = 59 Ohm compares with 67 Ohm from an AC current injected at d3 in the bench with the cell flattened
(`handcalc.drain_impedance`, run by tests/test_handcalc.py), which puts the error at 0.11 %. The PMOS mirror is cascoded at every corner.

## FVF window

Node B must lie between Vdsat(M2) and VGS(M2) - Vdsat(M1). The table gives the width of that window and the
margins of node B against its lower and upper edge, from `python3 -m hatchsize.handcalc --corner C --vdd V
--temp T` on the schematic netlist, with Vdsat as the model's vdss.

| corner | width (mV) | B - Vdsat(M2) (mV) | VGS(M2) - Vdsat(M1) - B (mV) |
|---|---|---|---|
| tt | 125 | 31 | 93 |
| ss_hot | 66 | -38 | 104 |
| ff_cold | 147 | 72 | 76 |
| ss_cold | 240 | 70 | 170 |
| ff_hot | -28 | -34 | 6 |

The window is not open at ff_hot, and node B lies below Vdsat(M2) at both hot corners, so the shunt devices
and their copies run in the linear region there, at equal drain voltages. The width is close to
VT(M2) - Vdsat(M1), and at 125 C the fast NMOS threshold is down to the Vdsat of M1, whatever the size of M2.
With 4/1.5 um shunt devices and vag = 0.30 V the same command gives -3 mV at ff_hot (a trial size whose runs
are not kept), so a narrower M2 and a higher vag together still leave the window shut there.
A wider window needs a level shift between node A and the gates of M2 and M3, or a vag that follows the
corner from the bias cell.

A level shift was tried in a schematic-level trial deck (not kept): an NMOS follower 32/1 um at 2 Ib1 from
node A to the shunt gates on each side, shunt devices and copies at 12/1.5 um, and the PMOS sources doubled
in width for headroom. It opens the window at every corner, with node B 28 to 31 mV above Vdsat(M2) at the
hot corners and 70 mV under the upper edge at ff_hot, and it raises the hot-corner bandwidth on the
schematic to about 228 MHz (p) and 260 MHz (n). It costs 44 uA, which brings the cell to 219 uA against a
typical block budget of about 345 uA, of which the other cells need about 170 uA. It also raises the n-path
error to 1.2 % at tt and 2.2 % at ss_cold, from the output conductance of the source on node A, which the
follower gain of about 0.9 magnifies, and from an offset of about 10 mV of node n against the bench's plain replica. It was
not adopted, and the choice between the window and the supply is left to the sizing engine. With the
plain FVF the tracking and bandwidth rows are met at both hot corners in spite of the shut window, which
stays on the pending list under todo:engine:cdu.

The hot corners also take other devices out of saturation. At 1.08 V and 125 C the booster device mba (VDS
0.10 to 0.11 V against a Vdsat of 0.17 V) and the cascode bias device mvs run in the linear region at ss and
ff, and the cascode m7c (0.14 V against 0.20 V) at ff, because the diode voltage of M7 is barely larger than
Vdsat(M7) + Vdsat(M7c) there. The regulated cascode and the mirror still hold the tracking rows at both
corners, and these margins are left to the sizing engine.

## Results

Extracted layout, `signoff run signoff/cddita.toml` with signoff 1.6c on this revision (five corners, and 40
mismatch samples at tt):

| row | limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | worst |
|---|---|---|---|---|---|---|---|
| cdu_track_p | at most 0.05 | 0.0061 | 0.0030 | 0.0026 | 0.0099 | 0.0001 | 0.0099 (ss_cold) |
| cdu_track_n | at most 0.05 | 0.0081 | 0.0179 | 0.0064 | 0.0091 | 0.0164 | 0.0179 (ss_hot) |
| cdu_bw_p (MHz) | at least 100 | 198 | 129 | 244 | 232 | 129 | 129 (ss_hot) |
| cdu_bw_n (MHz) | at least 100 | 284 | 153 | 379 | 369 | 152 | 152 (ff_hot) |
| cdu_track_p_mc | at most 0.05 | 0.0233 | | | | | 0.0233 (worst of 40) |
| cdu_track_n_mc | at most 0.05 | 0.0246 | | | | | 0.0246 (worst of 40) |

Schematic netlist, `ngspice -b` of benches/cdu_ac.spice at each corner with the cell netlist included. The
last two columns are 1.32 V at 125 C, outside the locked corners:

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss 1.32 V 125 C | ff 1.32 V 125 C |
|---|---|---|---|---|---|---|---|
| alpha_p | 0.9969 | 0.9992 | 1.0007 | 0.9935 | 1.0020 | 1.0034 | 1.0033 |
| alpha_n | 0.9935 | 0.9841 | 0.9955 | 0.9929 | 0.9855 | 0.9878 | 0.9879 |
| bw_p (MHz) | 251 | 173 | 300 | 291 | 167 | 181 | 171 |
| bw_n (MHz) | 396 | 235 | 513 | 506 | 227 | 234 | 227 |
| idd (uA) | 175 | 174 | 177 | 173 | 176 | 176 | 178 |

Extraction lowers the bandwidth by a fifth to a third. The wiring adds about 60 to 80 fF to each of the
nodes A, x and d3, summed per net from the extracted netlist of the sign-off run above
(build/signoff/cddita/netlists/cdu.spice; `cdu.wiring_fF` is 513 fF over all nets), against about 140 fF of
gate capacitance on node A.

`make crossings` runs the bench on the extracted layout at nine further corners: slow transistors with
fast passives and the reverse, each at 1.08 V and 1.32 V, hot and cold, and 1.32 V at 125 C with fast
passives. The rows hold at all nine in that run (signoff sim, not a sign-off). The lowest bw_n is 150 MHz at
ss, 1.32 V and 125 C, the largest tracking error 0.018 at ss, 1.08 V and 125 C, and the cell draws 176 uA
(ss) and 178 uA (ff) at 1.32 V and 125 C. Ib1 comes from the bench there, so the supply current of the
cell alone moves by 1.4 % at most between 1.08 V and 1.32 V at 125 C. Its dependence on the bias cell is
part of the block's supply row.
