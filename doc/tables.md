# gm/ID tables

The sizing engine reads device figures from gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, one file for
each corner of the specification. `hatchsize tables` makes them with one batch ngspice run per corner, which
loads the kit's models once. `hatchsize.lookup` answers a query at any length, VDS and VSB inside the table,
given gm/ID, ID/W or VGS, by interpolation.

## Sweep

Each run holds both devices at every length and source-bulk voltage as instances of their own, each swept
over VGS and VDS by one nested DC sweep. The PMOS instances see the negated gate, drain and bulk voltages,
so their table holds VSG, VSD and VBS, and every figure of the PMOS is a magnitude.

| axis | values |
|---|---|
| L (um) | 0.13, 0.18, 0.26, 0.36, 0.5, 0.75, 1, 1.5, 2, 3, 4 |
| VSB (V) | 0, 0.2, 0.4, 0.6 |
| VDS (V) | 0 to 1.32 in steps of 40 mV (inner sweep) |
| VGS (V) | 0 to 1.32 in steps of 40 mV |

The corners are those of the specification, each with the process section of cornerMOSlv.lib and the
corner's temperature. The supply and the passives of a corner do not enter a device table.

| corner | process | temperature |
|---|---|---|
| tt | tt | 27 C |
| ss_hot | ss | 125 C |
| ff_cold | ff | -40 C |
| ss_cold | ss | -40 C |
| ff_hot | ff | 125 C |

## Unit finger

Every device of the engine and of the layout is built from fingers 2 um wide, and the tables are swept at
that finger width. The kit's NMOS threshold depends on the width of a finger, not on the total width. It
stays within 8 mV of its 0.5 um and 1 um values up to 2 um, and each further doubling lowers it by 10 to
16 mV, so 2 um is the widest finger that keeps a device on the narrow-finger threshold with the fewest
fingers. The PMOS threshold moves by 7 mV or less from 1 um to 8 um. Threshold and ID/W of single-finger devices at tt,
|VGS| = |VDS| = 0.6 V, VSB = 0, printed by `hatchsize tables --fingers`:

| finger width (um) | NMOS VT (mV), L 0.13 / 0.5 / 2 um | PMOS VT (mV), L 0.13 / 0.5 / 2 um |
|---|---|---|
| 0.5 | 457.9 / 285.5 / 227.5 | 427.2 / 365.1 / 344.1 |
| 1 | 456.2 / 289.5 / 232.1 | 418.9 / 363.6 / 345.0 |
| 2 | 450.0 / 286.2 / 229.1 | 414.8 / 363.9 / 346.4 |
| 4 | 439.0 / 276.2 / 219.4 | 413.0 / 364.4 / 347.6 |
| 8 | 423.4 / 260.3 / 203.9 | 412.2 / 365.0 / 348.5 |
| 20 | 399.8 / 234.9 / 178.6 | 478.6 / 397.3 / 359.8 |

The CDU of sizes.toml was sized by hand before the tables existed, and most of its devices have fingers of
4 um or 12 um. The engine will rebuild them from 2 um fingers.

Currents, conductances and intrinsic capacitances of a device of n fingers are exactly n times those of one
finger. The overlap capacitance is not: the kit's model adds a fixed part to each of Cgs and Cgd of every
device, 0.398 fF for the NMOS and 0.2015 fF for the PMOS, at every bias, length and corner (the cgs_end and
cgd_end arrays of every table, read back whole). The drain
junction follows the kit's area formula, which gives an odd finger count a drain of its own and lets even
counts share a drain between two fingers. Each run therefore sweeps a pair of fingers beside each single
finger, and the table holds the capacitances of the second finger of the pair, the fixed overlap parts and
both drain junctions.

## Files

tables/CORNER.npz holds the arrays of both devices, shape (L, VSB, VDS, VGS, quantity), float32, for one
finger. The axes and the quantity names are stored beside them, and a metadata record names the generator
(hatchsize.tables), the kit, the first release heading of the kit's change log, the date and SHA-256 of each
model file, the corner, the unit width and the SHA-256 of the deck. Each file is about 3.8 MB.

| quantity | unit | meaning |
|---|---|---|
| ids, gm, gds, gmb | A, S | drain current and conductances of one finger |
| cgg, cgs, cgd, cdd | F | capacitances of one finger of a device of several, with overlap, without the drain junction |
| cgs_end, cgd_end | F | fixed overlap of a device, once per device |
| cjd_single | F | drain junction of a single finger |
| cjd_pair | F | drain junction of two fingers that share their drain |
| vth | V | threshold at the point |
| vdss | V | saturation voltage |

The files are built, not committed. `make tables` builds them when one is missing or older than
tables/manifest.toml, hatchsize/tables.py or signoff/cddita.limits.toml, and `make`, `make test`, `make size`
and `make plot` run it first. One `hatchsize tables` run makes every corner, with the ngspice runs in parallel.
It took 15 to 22 s on two cores in three runs of `taskset -c 2,3 make tables` from an empty tables/ folder, on a
machine shared with other work. Two builds of a corner are equal array for array, and
`test_two_builds_are_equal` rebuilds tt to hold them so.

## Manifest

tables/manifest.toml holds the SHA-256 of every input of a table run: the model files that the deck loads
(cornerMOSlv.lib, sg13g2_moslv_mod.lib and sg13g2_moslv_parm.lib), each OSDI binary that the kit's
.spiceinit loads, the .spiceinit itself, and the deck text of each corner. The list of OSDI binaries is read
from the .spiceinit, and one that it names but that is missing is an error. `hatchsize tables` compares the
inputs with the manifest before any run and stops with an error that names each file or corner deck that
differs. A missing or garbled manifest stops it as well.

The manifest holds no hash of the table writer or of the written tables, so a writer that stores wrong arrays
still builds. The contents are judged by `test_each_device_holds_its_own_data`, which holds the threshold and
ID/W of both devices at every corner to ngspice operating points, and `test_writer_that_exchanges_the_devices_builds_and_is_caught`
shows that a writer patched to exchange the two devices builds and is caught there.

The lookup refuses a table whose metadata records a model file or a deck hash other than the manifest's,
and it refuses every table while the kit's files differ from the manifest, so that tables of another kit are
not read.

When the kit or the deck is meant to change, `hatchsize tables --write-manifest` writes the manifest anew from
the installed kit and the current deck, and `make tables` then rebuilds the tables. The new manifest is
committed with the change.

## Lookup

`lookup(device, corner, l, vds, vsb, gm_id=, id_w=, vgs=, fingers=)` takes exactly one of gm/ID (1/V),
ID/W (A/um) or VGS (V) and returns, for a device of the given number of unit fingers:

| figure | unit | |
|---|---|---|
| vgs | V | |
| id_w | A/um | |
| gm_id | 1/V | |
| ft | Hz | gm / (2 pi Cgg) |
| gm_gds, gmb_gm | | |
| vth, vdsat | V | |
| cgg_w, cgs_w, cgd_w, cdd_w | F/um | with overlap, including the fixed part of a device of that many fingers |
| cjd_w | F/um | drain junction by the kit's formula for that finger count |

The interpolation is piecewise cubic (PCHIP) in log L, VSB and VDS, which gives every column along VGS at
the query point, followed by a cubic spline in VGS. ID/W and gds/ID are interpolated as logarithms, gm/ID
and gmb/ID as they are. A query for gm/ID is answered on the branch above the weak-inversion peak of gm/ID.
Points outside the table are refused with the axis, the value and the table's range, and so are a gm/ID or
ID/W that the device does not reach at that point. VDS is answered from 40 mV, the first swept value above
zero, since the drain current and gm/ID vanish at VDS = 0.

fT is the usual gm / (2 pi Cgg). The drain also takes a capacitive current from the gate, so the current gain
of an AC run falls to one about 8 % higher (NMOS, L = 0.5 um, gm/ID = 10, tt); `test_ft_agrees_with_the_current_gain`
holds the lookup to that run once the drain current is accounted for.

`hatchsize lookup nmos --corner tt --l 0.5 --vds 0.6 --gm-id 12 --fingers 10` prints one query.
`hatchsize plot` (`make plot`) writes build/tables/gm_id.png, gm/ID against ID/W and fT against gm/ID of
both devices at every corner, L = 0.5 um, |VDS| = 0.6 V.

## Results

Threshold and ID/W of one finger at L = 0.5 um, |VGS| = |VDS| = 0.6 V, VSB = 0. The values are read from the
tables and agree with ngspice operating points of the same devices to the printed digits; the test suite
holds each built table to them.

| corner | NMOS VT (mV) | NMOS ID/W (uA/um) | PMOS VT (mV) | PMOS ID/W (uA/um) |
|---|---|---|---|---|
| tt | 286.2 | 31.71 | 363.9 | 4.916 |
| ss_hot | 266.1 | 22.08 | 348.9 | 4.250 |
| ff_cold | 277.2 | 46.66 | 347.8 | 7.021 |
| ss_cold | 374.3 | 21.59 | 439.7 | 2.895 |
| ff_hot | 168.1 | 37.88 | 255.7 | 8.202 |

Lookup against ngspice operating points of the same device at the VGS that the lookup returned, printed by
the helpers of tests/test_tables.py (`lookup.lookup` and `operating_point`) on tables made from the inputs
that tables/manifest.toml records. The
largest difference is taken over ID/W, gm/ID, gm/gds, fT, VT, Vdsat and the five capacitances per width.

| device | corner | L (um) | VDS (V) | VSB (V) | given | fingers | largest difference |
|---|---|---|---|---|---|---|---|
| nmos | tt | 0.6 | 0.45 | 0.3 | gm/ID 15 | 1 | -0.85 % (fT) |
| pmos | ff_cold | 2.5 | 0.7 | 0 | gm/ID 8 | 1 | +0.22 % (Cgs/W) |
| nmos | ff_cold | 0.26 | 0.8 | 0 | ID/W 20 uA/um | 1 | below 0.01 % |
| nmos | tt | 0.13 | 0.6 | 0.2 | gm/ID 12 | 10 | below 0.01 % |
| pmos | tt | 0.5 | 0.6 | 0.2 | gm/ID 12 | 10 | below 0.01 % |

The last two rows are the ten-finger check: a device of ten 2 um fingers (w = 20 um, ng = 10) against the
table for ten fingers. Taking ten times the single finger instead puts Cgg/W 30 % high for the NMOS at
L = 0.13 um in the same run, because the fixed overlap part is then counted ten times
(`test_single_finger_overlap_does_not_scale` holds it above 20 %).

Between the table's points the interpolation is least accurate in the triode region and between the two
shortest lengths. The test suite holds three such queries at tt to 2 % as well:

| device | L (um) | VDS (V) | VSB (V) | gm/ID | largest difference |
|---|---|---|---|---|---|
| nmos | 0.5 | 0.06 | 0 | 12 | -1.59 % (ID/W) |
| pmos | 1 | 0.1 | 0.2 | 20 | +1.86 % (Cgd/W) |
| nmos | 0.15 | 0.6 | 0 | 14 | +1.30 % (ID/W) |
