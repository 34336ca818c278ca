Design review
=============

The table below holds one row for each finding of *Design review of the CD-DITA plan*, followed by one case
from that review's closing paragraph, three cases of a second reading of the plan, and the findings of a later
review that have been built (rows 15, 16, 18, 19, 21 to 25). Each row gives the case that fails, the fix written into the plan and
the sign-off row, test or run that covers it. A part that does not exist yet is marked not built yet, with the
key of its row in the pending list. Figures that the design review marks as simulated came from short ngspice
runs of a stand-in bias core and input device at the five locked corners, and its other figures are hand
calculations.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 6 27 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Gm spread fills the limit window.
     - An NMOS beta multiplier feeding a PMOS input pair of another length gave Gm/Gm(tt) of 0.82 at
       ss_cold and 1.14 to 1.15 at ff_hot (simulated). That is a ratio of 1.35 to 1.40 against the 1.353
       that the ``gm`` row allows. The rppd resistor alone spans -10.9 % to +12.2 %, which puts a target
       of 8 % out of reach.
     - high
     - The bias core is built from scaled copies of the PMOS input device (same L and current density),
       so that Gm follows 1/R. Gm is centred at 247 uA/V, and the engine's tolerance is taken from the
       rppd corners.
     - The ``gm_track`` stretch row at the five corners of the sign-off run of revision 02c4ed4 (216.0 to
       278.3 uA/V, Gm/Gm(tt) 0.88 at ss_hot to 1.13 at ff_hot) and at the crossings (doc/bias.md, sections
       Results and Crossings); the engine's Gm within 25 % of gm_track at tt, ss_hot and ff_hot in
       ``tests/test_default.py`` and ``tests/test_targets.py``. The locked ``gm`` row itself waits for the
       transconductor (``cddita:spec:gm``).
   * - 2
     - Supply sized at the wrong corner.
     - Supply current relative to tt is 1.10 to 1.11 at ss_hot, 1.47 to 1.57 at ff_hot, and 1.40 with
       slow transistors and fast resistors at 125 C (simulated). A design sized to 480 uA at ss_hot
       exceeds the 600 uA of the ``idd`` row at ff_hot.
     - high
     - The engine and the trim size the supply at the maximum over every corner and crossing, which
       puts the typical total near 345 uA or below.
     - The bias cell's own supply: the engine predicts it at every corner and crossing (42.7 uA at ss_cold to
       86.7 uA at ff_bcs_hot_1v32), and ``tests/test_default.py`` holds it within 25 % of the ``bias_idd``
       stretch row of the sign-off run at tt, ss_hot and ff_hot. The block's ``idd`` row waits for the whole
       block (``cddita:spec:idd``), the crossings of the block for ``todo:study:crossings``.
   * - 3
     - Tracking under mismatch fails.
     - With M2 and M3 at L = 0.5 um, gm/ID = 12 and 35 uA (5.6 by 0.5 um), sigma(alpha) is about 3.2 %,
       and all 40 samples pass with a probability near 0.6 %. At L = 1 um with a systematic budget of
       0.025 the chance is about 8 %. Longer devices close the FVF window at ff_hot, where VGS(M2) lies
       0.30 to 0.34 V below vag + Vdsat(M1).
     - high
     - The CDU mirrors are 16/1.5 um NMOS at gm/ID = 12 (24 um2 of gate) and 20/0.75 um PMOS, and the FVF
       is level-shifted: an NMOS follower at Ib1 lifts node A one VGS above the shunt gates, so that
       node B lies above Vdsat(M2) at every corner and bias current from 0.6 to 1.5 times typical, and a
       lead-lag network on node A (5.98 kOhm rppd and a 190 fF gate) holds the three-pole loop within
       2 dB of flat. With the bench's vag of 0.26 V the extracted cell gives \|systematic\| + 3 sigma of
       0.034 (p) and 0.039 (n) over 40 samples at tt, inside the engine's target of 0.04. The level
       shift costs 2 Ib1 (17.5 uA at tt), and the cell draws 192 uA at tt. With fast transistors at 125 C
       and Ib1 at 1.1 times typical or lower, M1 leaves saturation by up to 87 mV; the currents the
       constant-gm core gives there keep it saturated (the CDU reference, section FVF window).
     - The ``cdu_track_p``, ``cdu_track_n``, ``cdu_track_p_mc`` and ``cdu_track_n_mc`` rows, the last two
       with every one of 40 mismatch samples within 0.05 (worst 0.025 and 0.030 in the run given in the
       CDU reference, section Results), and ``cdu_track_p_mc_ib_high`` and ``cdu_track_n_mc_ib_high`` at
       ss_hot and ff_hot with Ib1 at 1.5 times typical (worst 0.027 and 0.028). They run on the
       ``cdu_ac`` bench, which holds z at node B of a replica FVF, so that the mirror drain voltages are
       equal. The CDU reference (``doc/cdu.md``), sections Sizing, Design review findings 3 and 4 and FVF
       window, gives the hand estimate of sigma and the window at each corner and bias current.
       ``tests/test_default.py`` holds the engine's predicted sigma(alpha) at tt to the 40 mismatch
       samples of the sign-off run within 25 % (0.0106 against 0.0091 for p and 0.0087 against 0.0076 for n,
       in the run given in the engine reference, doc/engine.md, section Target sets). The engine's own target of 0.04 is
       missed at ss_cold with 0.6 and 1.5 times typical (``todo:engine:cdu``).
   * - 4
     - The p-side cascode leaves an AC tracking error.
     - A cascode copying M1 holds the M3 drain only at DC. In AC, alpha_p is about 1 - gds3/gm3c, an
       error of 5.6 % at tt and 6.3 % at ss_hot with L = 0.13 um devices. Without the PMOS cascode, M7
       and M8 err by 7.5 % at ff_cold.
     - high
     - A regulated cascode (``m9``, driven by the booster pair ``mba`` and ``mbb``) holds the M3 drain at
       the p node voltage, so the p path does not depend on the output conductance of M3. M7 and M8 are
       cascoded by ``m7c`` and ``m8c``. The n path needs no cascode because z rests at the analog ground,
       and its error at tt is gds(mpn)/(gm5 aF) (0.47 %, aF the follower gain) plus gds5 times the FVF
       input resistance of 127 Ohm (0.22 %).
     - The ``cdu_track_p`` row at the five corners (worst 0.0176 at ss_cold on the extracted cell). The
       hand calculation in the CDU reference gives the M3 drain error gds3 Zd3 as 0.10 % at tt, under
       0.5 %, and ``tests/test_handcalc.py`` compares its alpha and bandwidth with the ``cdu_ac`` bench at
       tt. ``tests/test_netlist.py`` checks that the bench reads alpha and bandwidth correctly on an
       ideal cell.
   * - 5
     - A strong CMFB loads the filter's xp node.
     - In the low-pass of *Implementation of Analog Circuits Using CD-DITA*, section 4.3.2, at tt
       (C1 = C2 = 5 pF, R1 = 4 kOhm, xn held), a CMFB with gm_cm near 500 uA/V puts gm_cm/2 = 250 uA/V
       on xp, equal to 1/R1. Ixn/Iin becomes (1 - s/w0)/(1 + s/w0)^2, Q falls from 1 to 0.5, and the
       model of section 4.3.4 cannot match.
     - high
     - The loads are biased open loop from a replica of half the tail. The CMFB common-mode
       transconductance stays below 0.15/R1 with at least 10 dB of loop gain (see row 12). The residual
       cross-conductance gcx is extracted and added to the model.
     - Not built yet. The filter bench printing f0 and Q errors at the five corners
       (``todo:extract:filter``), the zin bench printing gcx (``todo:bench:zin``) and the ``cmfb_pm`` row
       (``cddita:spec:cmfb_pm``).
   * - 6
     - gm_bw measured a capacitive divider.
     - With x loaded only by 200 fF through the probe, the probe current is high-passed at
       1/(2 pi Rout C), about 16 MHz for 40 kOhm and 245 fF. A ``when`` measure returns that rising edge
       and fails the 200 MHz row, while ``fall=1`` finds nothing and voids the run.
     - high
     - One instance is measured. Each x pin has 200 fF to ground and reaches vag through its probe and
       500 Ohm (the input of a following p or n terminal). gm at 100 kHz and the falling crossing come
       from the same run, and the locked ``gm_bw`` row says so.
     - Not built yet. The ``gm`` and ``gm_bw`` rows (``cddita:spec:gm``, ``cddita:spec:gm_bw``) on the
       gm_ac bench (``todo:bench:gm_ac``), and a hand calculation of the load pole (1.6 GHz) against the
       bench.
   * - 7
     - The CMFB loop cannot be opened in a plain deck.
     - The ``signoff`` command simulates the flat extracted netlist, in which the CMFB trim net is one
       net. A deck can probe it but cannot cut it, so no Tian or Middlebrook probe fits and ``cmfb_pm``
       could never be measured after extraction.
     - high
     - ``cmfb_loop`` is a command bench that copies the extracted netlist, moves the load gates to a new
       node and inserts the probe there.
     - Not built yet. The ``cmfb_pm`` row on the extracted layout (``cddita:spec:cmfb_pm``), and a second
       simulation of the loop gain on the schematic netlist (``todo:bench:cmfb_loop``).
   * - 8
     - A quarter-width CMFB sense pair raises the margin.
     - At a quarter of the width and the same current, the sense pair's gm/ID falls from 12 to about 6.5
       and its gm to 0.54 times. The crossover falls while the diode-node pole stays, and the margin
       rises (72 to 80 degrees, or 79 to 84 degrees in a second estimate). That fault could never fail
       ``cmfb_pm``.
     - medium
     - The design is not changed to catch it. The planted fault is a pair below the engine's headroom
       bound (the kit's minimum width), the sizing error that really breaks the loop. The quarter-width
       case is kept as an engine test of the sign of the margin's sensitivity.
     - Not built yet. The ``undersized_cmfb_sense`` fault entry (``todo:fault:undersized_cmfb_sense``)
       and the engine sensitivity test (``todo:engine:ota``). If
       the minimum-width fault is not caught, it stays a listed miss.
   * - 9
     - halved_tail had no build step.
     - The patch changed ``sizes.toml`` only, so the copy's extracted netlist kept the full tail and Gm
       still passed.
     - medium
     - Every fault's build regenerates each view its patch reaches (``make annotate netlist layout`` for
       ``halved_tail``).
     - Not built yet. The ``halved_tail`` fault entry (``todo:fault:halved_tail``). The two fault entries
       of the CDU rebuild with ``make layout``, since their patches touch only the layout script.
       ``tests/faults/cut_spacing.patch`` puts two Via1 cuts 0.20 um apart (V1.b is 0.22 um) and is
       caught by DRC, and ``tests/faults/shorted_output.patch`` joins the z column to the n column in
       Metal2 and is caught by LVS, both in ``signoff run signoff/cddita.toml``.
   * - 10
     - swapped_tables reaches Gm only through the engine.
     - With the bias core built from copies of the input device, Gm follows 1/R. Tables with the NMOS and
       PMOS arrays exchanged then move Gm only through the engine's choice of R and of the devices'
       current density, and may leave Gm inside its window.
     - medium
     - The engine predicts Gm for the swapped copy before the fault entry lands. If the shift is inside
       15 %, the fault stays a listed miss with that prediction, and the design is not changed to catch
       it.
     - Partly built. The tables exist at every corner (doc/tables.md), and
       ``tests/test_tables.py`` reads each device's threshold and ID/W back from every built table,
       so an exchange of the two arrays fails the test suite (``test_exchanged_devices_are_caught`` runs
       one on a copy, and ``test_writer_that_exchanges_the_devices_builds_and_is_caught`` builds tt with
       a writer patched to exchange them, which passes the manifest check). The engine sizes the CDU from the tables (doc/engine.md), and the
       ``swapped_tables`` fault entry waits for the ``gm`` row it must fail
       (``todo:fault:swapped_tables``).
   * - 11
     - The start-up bench passes a core that never starts.
     - The beta multiplier can rest in its zero-current state at ss_cold. The planned bench (*hatchsize
       architecture*, section Benches) asks for the core current above 90 % of the run's own final value,
       which a core stuck at zero meets.
     - high
     - The bench compares the settled core current with the engine's predicted working current at that
       corner, not with the run's own final value, and adds a slow supply ramp of 10 ms.
     - The ``startup``, ``startup_slow``, ``startup_drift`` and ``startup_slow_drift`` rows at the five corners
       of the sign-off run of revision 02c4ed4 (core current 0.977 to 0.989 of the prediction after both ramps,
       doc/bias.md); the post script's cases in ``tests/test_bias_benches.py``. The no_startup fault is not
       caught on the extracted layout, which starts without its start-up devices
       (``cddita:faults:no_startup``).
   * - 12
     - The two CMFB transconductance bounds exclude each other.
     - Taking the loop gain as gm_cm times the output resistance, gm_cm below 0.15/R1 = 37 uA/V with
       40 kOhm per output gives at most 37 uA/V x 40 kOhm = 1.48 (3.4 dB). A loop gain of 10 dB (3.16)
       needs 3.16/40 kOhm = 79 uA/V (0.32/R1). At ff_hot the output resistance falls to about 27 kOhm,
       where the bound gives a loop gain near 1.
     - high
     - The engine holds the common-mode output resistance to at least 86 kOhm per output at every corner
       (3.16 / 37 uA/V = 85.5 kOhm). The CMFB loop bench fails when ``dc_gain_db`` is below 10. The
       figures in this row are arithmetic on the planned values, not simulated.
     - Not built yet (``todo:engine:ota``, ``todo:bench:cmfb_loop``).
   * - 13
     - Supply current is never checked at 1.32 V and 125 C.
     - The locked hot corners ss_hot and ff_hot run at 1.08 V, so no locked corner combines the highest
       supply with the highest temperature. The first CDU alone drew 178 uA in a schematic-level ``cdu_ac``
       run at ff, 1.32 V and 125 C (plain ngspice, outside CI).
     - high
     - 1.32 V at 125 C with fast passives, with both slow and fast transistors, is added to the engine's
       corners and to ``make crossings`` (``ss_bcs_hot_1v32`` and ``ff_bcs_hot_1v32``). idd is held to
       600 uA there.
     - Not built yet. The whole block does not exist, so its idd is not measured at any corner
       (``todo:study:crossings``, ``todo:engine:bias``). ``make crossings`` runs only the ``cdu_ac`` bench
       so far, on the extracted CDU. The level-shifted CDU draws 194 uA (ss) and 196 uA (ff) there with
       the typical Ib1, and 289 and 292 uA with 1.5 times typical (the CDU reference, section Crossings).

   * - 15
     - The supply step uses up the Gm window left by rppd.
     - Centred at 247 uA/V, rppd alone gives 277.7 uA/V at ff_cold and 220.8 uA/V at ss_hot, 3.5 % and 3.8 %
       inside the limits. An uncascoded core of L = 0.26 um copies moves gm R by 3.6 to 5 % between 1.08 V
       and 1.32 V, which puts Gm at 289 to 295 uA/V at ff_cold.
     - high
     - The core, its cascode biases and every reference are cascoded, the PMOS cascodes at 0.5 um and the NMOS
       mirror at 3 um. The core current moves by -0.26 % to +0.41 % between 1.08 V and 1.32 V (schematic,
       four crossings). The engine predicts Gm at every corner and crossing with the resistor corners and
       temperature, the supply and the inversion level of every device from the tables, and lists a point
       outside 212.5 to 287.5 uA/V as a miss; on revision 02c4ed4 it lists none.
     - ``gm_track`` at the five corners of the sign-off run of revision 02c4ed4 and at the nine crossings
       (doc/bias.md, sections Results, Crossings and Supply step); the engine's Gm against ``gm_track`` in
       ``tests/test_default.py``. The locked ``gm`` row waits for the transconductor.
   * - 16
     - The CDU loses tracking at the constant-gm core's currents.
     - The bias cell is a constant-gm core, whose current is about 1.5 times typical at ff_hot, 1.1 times
       at ss_hot and 0.6 times at ss_cold. With Ib1 at 13.1 uA (1.5 times) the first CDU gave
       track_err_p 0.056 and track_err_n 0.024 at ff, 1.08 V, 125 C, and 0.052 and 0.032 at ss, 1.08 V,
       125 C, on the schematic netlist (``signoff sim --schematic`` on revision 5a41a45). The shunt devices
       ran in the linear region, the booster pair had no room for g9, and d3 sat 30 mV above p.
     - high
     - The level-shifted FVF keeps M2 to M5 saturated at every corner and bias current, with wider shunt
       devices and PMOS sources, a shorter M1 and a lead-lag network on node A against the peaking of its
       three-pole loop; every current of the ``cdu_ac`` bench follows the parameter ``bias``. The same
       points now give 0.0040 and 0.0104 (ff) and 0.0115 and 0.0143 (ss) on the schematic. The cell draws
       17.5 uA more at tt.
     - The rows of the project ``cdu_track_p_ib_high`` and ``cdu_track_n_ib_high`` at every locked corner
       with Ib1 at 1.5 times (worst 0.027 and 0.024 at ss_cold), ``cdu_track_p_mc_ib_high`` and
       ``cdu_track_n_mc_ib_high`` under 40 mismatch samples at ss_hot and ff_hot with 1.5 times (worst
       0.027 and 0.028 at ss_hot), ``cdu_bw_p_ib_low`` and ``cdu_bw_n_ib_low`` at ss_cold with 0.6 times
       (152 and 176 MHz), and ``cdu_peak_p`` and ``cdu_peak_n``, which hold the peaking to 3 dB at every
       corner with 0.6, 1 and 1.5 times (worst 1.6 and 1.7 dB at ff_hot), all on the extracted cell in
       ``signoff run signoff/cddita.toml``. ``make crossings`` runs them at the nine crossings, where the
       bandwidth rows miss at the hot crossings with 0.6 times (86 to 99 MHz), a current the core is not
       expected to give there; the CDU reference, sections Bias current range and Crossings, gives both runs. The
       engine's tracking prediction at 1.5 times is not built yet (``todo:engine:cdu``).
   * - 18
     - The z hold of the benches is an unstable FVF.
     - The ``cdu_ac`` and ``zin`` benches held z through a unity VCVS from node B of a replica FVF (M1, M2 and
       follower copies, an ideal current into node A, no lead-lag network) whose M1 copy shared vb with the
       cell. At ss_cold it rang at 525 MHz, and an AC sweep of 50 points a decade put one point on a feature
       1 MHz wide there, reading 1.80 dB (p) and 2.45 dB (n) of peaking with vag at 0.27 V and 4.3 and 4.7 dB
       at 0.28 V, which broke ``cdu_peak`` and moved the engine's vag rule.
     - high
     - z is held by a DC source (``Vhold``) set to the replica's node B level from a first operating point,
       with the M1 copy on a gate diode of its own, in ``cdu_ac``, ``zin`` and the new ``cdu_peak`` bench.
       Peaking moved to ``cdu_peak`` (20 MHz to 2 GHz at 1000 points a decade, without and with 350 fF on p
       and n). The engine's vag rule was decided again on the mended benches: the centre of the window under
       the transconductor's headroom ceiling, 0.28 V (doc/engine.md, section Sizing).
     - ``tests/test_peak.py``: on the extracted cell at ss_cold with bias 1, ``cdu_peak`` at 2100 points a
       decade shows no peak or notch narrower than 10 % of its frequency between 100 MHz and 2 GHz
       (``hatchsize features``), while the same deck with the old hold shows its resonance at 524.8 MHz; with
       ideal cells, a cell that drives vb with its input currents leaves every figure of the three benches
       unchanged. The rows ``cdu_peak_p`` and ``cdu_peak_n`` on the mended bench at every corner with 0.6, 1
       and 1.5 times, and ``cdu_peak_p_loaded`` and ``cdu_peak_n_loaded`` (row 22), all in ``signoff run
       signoff/cddita.toml``; the CDU reference, sections Testbenches and Results. The loop gain of each FVF
       loop and of the booster loop is measured by ``fvf_loop`` (row 22), and ``tests/test_loop.py`` shows the
       old replica hold's own loop at -0.13 degrees of margin at ss_cold. The vag replica of the bias cell is
       not built yet (``todo:xschem:bias``).
   * - 19
     - A missed engine target stops the build.
     - ``hatchsize size`` exited 1 while it missed one of its own targets (seven on ff9e188), so every make
       chain that sizes, the fault builds that size again and a frugal target set stopped before a netlist
       was drawn.
     - high
     - Sizing succeeds once sizes.toml is written, with every missed target listed there and printed; it
       exits 1 only when it cannot size (a missing or garbled input, no operating point). The misses reach
       ``signoff/pending`` and ``hatchsize check`` (doc/engine.md, section Verdicts).
     - ``tests/test_engine.py``: ``test_command_line_writes_the_sizes_with_a_missed_target``. ``make targets``
       sizes, draws and extracts fast and lean and sizes the default, each of which misses targets (15, 21
       and 9 on revision 12a09a7); ``tests/test_targets.py`` runs the benches on fast and lean, and
       ``tests/test_default.py`` compares the default with its sign-off run.
   * - 21
     - Uncommitted, hash-gated tables leave no way to plant swapped_tables.
     - A patch cannot act on a table that is not in the tree, and a build step that damages a built table
       trips a gate on the table's own hash and crashes, which counts as no catch.
     - high
     - The tables are built from source by ``make`` before anything reads them and are not committed.
       tables/manifest.toml gates only their inputs (the kit's model files, the OSDI binaries that its
       .spiceinit loads, the .spiceinit and each corner's deck), and a test compares their contents with
       ngspice operating points. The planned fault patches the table writer (doc/tables.md, section Manifest).
     - ``tests/test_tables.py``: ``test_each_device_holds_its_own_data`` at every corner, the manifest tests
       (a changed model file, OSDI binary, .spiceinit or deck each fails naming it; a missing or garbled
       manifest fails), and ``test_writer_that_exchanges_the_devices_builds_and_is_caught``, which builds tt
       with tests/cases/swapped_writer.patch applied to a copy of the writer. The ``swapped_tables`` fault
       entry comes with the transconductor (``todo:fault:swapped_tables``).
   * - 22
     - The FVF loops are judged without the load they carry in a filter.
     - The benches drove p and n from ideal currents. With 350 fF on each (200 fF and the transconductor's
       Cx), the node B pole falls near the crossover: on the extracted cell of revision f865301 the FVF loops
       kept 35.3 (n) and 36.3 degrees (p) at ff_cold with 1.5 times, and loaded peaking reached 5.38 dB. The
       hand table's "FVF loop gain 21" was the common-gate gain of M1; the loop gain is 43.2 dB at tt.
     - high
     - ``fvf_loop``, a command bench (``python3 -m hatchsize.loop``), opens each FVF loop where the follower
       drives the shunt gates and the booster loop at the cascode gate with a Tian probe, free and loaded.
       The followers carry 2 Ib1, M1 runs at gm/ID 22, and the engine sizes the lead-lag network from a nodal
       loop model for 48 degrees at every locked corner with 0.6, 1 and 1.5 times, free and loaded, and
       predicts each loop's gain and margin (the CDU reference, section Loop compensation; doc/engine.md).
     - Rows of the project ``cdu_pm_p``, ``cdu_pm_n`` and ``cdu_pm_boost`` (at least 45 degrees) and
       ``cdu_peak_p_loaded`` and ``cdu_peak_n_loaded`` (at most 3 dB) at every corner with 0.6, 1 and 1.5
       times, free and with 350 fF, in ``signoff run signoff/cddita.toml``; ``hatchsize check`` and
       ``tests/test_targets.py`` (loop gains within 1.5 dB and margins within 10 degrees at tt, ss_hot,
       ff_hot and ss_cold, on the extracted cells of three target sets); ``tests/test_loop.py`` (a loop of
       known gain, and a second break point of the same loop);
       ``tests/test_handcalc.py`` (the loop model against the bench at tt). The vag replica's loop comes with
       the bias cell (``cddita:spec:vag_pm`` in the locked list).
   * - 23
     - Verdicts cannot agree at the bound the engine sizes to.
     - The engine takes the least Ib1 that meets every target on a 2.9 % grid, so its binding prediction
       sits a few percent from the bound. A prediction of 152 MHz against 150 with 140 MHz extracted meets a
       15 % tolerance but gives the wrong verdict, as in the held-out run of ff9e188.
     - medium
     - The engine marks a target marginal when its prediction lies within its tolerance of the bound, the
       tolerance to which ``hatchsize check`` holds that figure (doc/engine.md, section Verdicts); verdicts
       must agree for the others. The engine checks every target at the corners and biases of the rows of
       ``signoff/cddita.toml`` as well as at its own points.
     - ``tests/test_targets.py``: on the extracted cells of spec/fast.toml and spec/lean.toml at tt,
       ss_hot, ff_hot and ss_cold, every verdict not marked marginal agrees with the bench (41 and 44 of 53
       on revision 12a09a7); ``tests/test_default.py``: the same for the default design at the 22 points of
       its sign-off run (126 of 168); ``tests/test_engine.py`` (marginal at each tolerance's edge, rows read
       from the configuration) and ``tests/test_predictions.py`` (verdicts in both senses).
   * - 24
     - The tests would read a sign-off report that is not there yet, or is stale.
     - ``make test`` ran pytest before ``signoff run``, so on a clean clone the report did not exist when a
       test would open it, and on a working tree it held the sizes of the last run. The default design was
       also compared at each corner's core bias (ss_hot at 1.1), a point no sign-off row runs, and it was
       sized three times and benched twice in one CI run.
     - high
     - ``make test`` runs the sign-off run first, with the target sets built beside it, and pytest after it,
       and fails if either fails. make records beside the report (``judged.sha256``) the hashes of the
       sizes.toml, netlists and GDS that the run judged. The default design is compared with the run's
       values at the points its rows hold, where the engine predicts, and stretch rows print the figures no
       row bounds at points that already run. The default spec is sized once, alone, by ``make targets``.
     - ``tests/test_default.py``: the comparison on the run of ``make test``, and the reader on a recorded
       run with a missing report, a report of another sizes.toml, bench or GDS, and a missing point or
       sample, each of which fails; ``tests/test_engine.py``: the committed sizes.toml against the one
       sizing.
   * - 25
     - Running no bench twice does not make room for the remaining cells.
     - Removing the duplicated runs of the default cell saves 6 to 8 of 36.5 minutes. The mismatch samples
       are most of the sign-off run, and the whole block's ``cdu_track_mc_hot`` adds 80 samples on a
       netlist about three times the CDU's, before the rows of the bias cell and the transconductor.
     - high
     - A budget for every row group, fault, target set and test group, from seconds per run on the
       extracted netlist times the run count, with the cells to come as estimates (doc/ci.md). ``.ci/run``
       prints the time of each part. The cost of a run is cut only where no figure changes.
     - doc/ci.md and the times that ``.ci/run`` prints on every landing.
   * - 26
     - The nodal solver and the CDU's models share one module, and the engine imports the CDU.
     - ``Network`` and the loop margin sat in hatchsize/handcalc.py beside the CDU's follower, mirror and
       operating-point deck, and engine/check.py and engine/wiring.py took their tolerances and wired nodes
       from engine/cdu.py. The bias cell's vag replica is an FVF with the CDU's lead-lag network, so a rule
       that a cell never imports a sibling would have forced a copy.
     - high
     - hatchsize/network.py (solver, responses, loop margin), hatchsize/fvf.py (the FVF with its lead-lag
       network and loop model), hatchsize/resistor.py (the kit's rppd), hatchsize/engine/devices.py (device
       figures from the tables and mismatch), and one package per cell, hatchsize/cdu/ with model.py,
       size.py and handcalc.py. Each cell hands the engine its table (``hatchsize.engine.Cell``); no shared
       module imports a cell.
     - ``tests/test_imports.py``: the imports of every module read by ast, with a planted import of each
       kind and a garbled module; the default, fast and lean specs size to the same figures before and
       after the move.

Rows 11 to 13 were taken from a reading of the plan after the fixes of the design review had been written
in, and the severities of rows 10 to 13 are given here rather than by the review. Every row marked not built
yet stays on the pending list until its part exists.
