Design review findings
======================

gaintk draws the switched-capacitor front end of a 2-1-1 cascade, and its first
integrator (integ1) must hold every row of its specification at every corner on the
extracted netlist. The design review of the first plan found ten ways in which that plan
could fail. This table follows the findings of "Design review of the first plan"
(sections R1 to R10) and tells you, for each one, the failing case, how serious it is,
the fix that the plan now carries and the test or run that covers it.

The five primitives, their layout check, their own benches and the prims sign-off are
built, and so are the integrator's sizing, schematic, clock generator and its gain and
settle benches, simulated on the schematic at every corner. A finding whose part is not built yet names the step of the "Order of
work" section of "gainstage-layout-kit architecture" that will cover it, and no test is
claimed for it until that step exists.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 30 25

   * - id
     - finding
     - failing case
     - severity
     - fix
     - coverage
   * - R1
     - A halved input pair cannot fail settling.
     - At ss the 0.855 V input common mode pushes a 160 um nfet_01v8 pair into weak
       inversion, and halving its W moves the settling of a two-pole model only from
       13.2 ns to 13.5 ns.
     - serious
     - The pair is nfet_01v8_lvt, or the OTA gets an input common mode of its own, so
       that it runs near gm/ID = 12 (an lvt pair at 20/0.5 loses 25 % of gm when
       halved). The folding pole is kept high enough that gm sets settling.
       ``gaintk size`` prints the predicted settling at W and at W/2 at every corner. If
       no sizing with normal margin catches the fault, it stays listed in
       signoff/pending with its analysis and the design is not weakened.
     - The pair is nfet_01v8_lvt at gm/ID = 12 at ss. ``gaintk size integ1`` printed
       12.05 ns at W/2 against 10.88 ns at W at ss, so it predicted no catch. On the
       schematic the halve_input_pair_w fault of signoff/integ1.toml is caught at ss
       (23.7 ns against 15.3 ns), in ``signoff run signoff/integ1.toml`` at 5af6cf2. The
       boosted schematic does not catch it (17.5 ns at ss), but the extraction of the
       relayout does (21.64 ns against 18.44 ns at ss, ``signoff run signoff/integ1.toml
       --only faults`` on the layout of commit 5f16b54).
   * - R2
     - Wake-up cannot fit in 300 ns from the planned power-down state.
     - With IBIAS off, 10 uA needs 520 ns to slew 5.6 pF of PMOS gate by 0.93 V, and a
       single-refresh CMFB starting from a rail needs 19 periods (950 ns) to come within
       10 mV.
     - serious
     - In power-down the currents are cut at small devices and the current-source gates
       are isolated by switches, held near their bias by a keep-alive replica of 1 to
       2 uA inside the 5 uA row. The CMFB is precharged from the held bias, refreshed in
       both phases and sized to reach 10 mV in three periods. ``gaintk size`` reports
       the wake budget, and the wake bench starts from the pd bench's operating point.
     - The bias branches are cut at their drains in power-down, the CMFB is precharged
       (PRE) from a replica of one sink, and a larger CMFB pair joins the loop while HOLD
       is high. The gate lines are not isolated and no keep-alive replica is drawn. Each
       PMOS line has a 20 uA branch, and the sequencer releases PRE 160 ns or more after
       the request, once the bias lines and the boosters have left their power-down
       levels (W1). Half-size dummies cancel
       the top-plate switches' charge on the summing nodes. The CMFB reference's replica
       runs at twice a branch's current
       so that the precharge holds the outputs, and the larger pair's switches to CMC are
       0.42 um wide. At commit 16c9616 the wake bench met the row at every corner (150.9 ns
       at most), at the four crossings and in 20 samples at tt, ss, ff and ff_hot_low
       (175.9 ns at worst, signoff/integ1_samples.toml), where the design point of commit
       5a39191 reached 500.9 ns. ``gaintk size`` predicts 250 ns.
   * - R3
     - Probed summing nodes are lost under layout faults.
     - The gain and weight benches probe inner nets, so under short_cascode_l and
       drop_unit_cap the probe fails, the run is void and two of the three block faults
       can never be caught.
     - serious
     - The summing nodes are pins of integ1 (SUMP, SUMN) in the schematic and the
       layout, and every net that a bench probes is a labelled pin.
     - SUMP, SUMN and the plates of Cs are pins of integ1. tests/test_decks.py runs the
       deck lint on every bench of the configurations, which refuses a probe into a cell
       and a probed net that is not on the instance line of the bench's cell. step 3: the four
       other benches (not built yet). step 5: the integrator's layout labels SUMP, SUMN,
       the plates and the cascode gates on their own routes (commit ab8dd8d), and
       signoff runs both faults of integ1 on it, but they can catch nothing while
       settling and dc_gain fail on the extracted block without them (signoff/pending)
   * - R4
     - The top-plate switch is lifted above VDD by the bottom-plate step.
     - A 1.6 V bottom-plate step in 0.2 ns lifts the channel of a 10/0.15 nfet_01v8
       top-plate switch to 2.43 V, and its 0.8 pC then takes 13 ns at ss 85 C and 49 ns
       at ss -40 C to reach 0.1 %.
     - serious
     - Top-plate switches are sized from a transient of this step at ss and at the slow,
       cold crossing (nfet_01v8_lvt at 10/0.15 takes 3.8 ns and 5.5 ns). The settle
       bench prints the peak top-plate voltage and the largest voltage across any
       switch. The project holds its own row that no device of integ1 sees more than
       1.95 V across any two terminals, because signoff does not check it.
     - The top-plate switches are transmission gates, whose PMOS halves pass a lifted
       plate's charge, each bottom plate carries 0.15 pF to VSS, and HOLDB ties the larger
       CMFB pair's refresh nodes once HOLD has fallen. ``gaintk check voltages`` runs every
       transient bench at every corner and crossing: at commit 16c9616 the largest voltage
       across a device is 1.914 V, where the settle bench reached 2.25 V at commit
       5a39191. tests/test_voltages.py holds the row on the settle bench at ff in CI.
   * - R5
     - Switches near VCM fail at the slow, cold crossing.
     - At ss -40 C an nfet_01v8 switch at VCM has 134 kohm um, so a 24 um top-plate
       switch sized at 85 C has tau = 2.3 ns and spends 16 ns of the 20 ns. A
       transmission gate peaks at 39.5 kohm near VCM + 0.1 V.
     - serious
     - Top-plate switches and the NMOS halves of the transmission gates are
       nfet_01v8_lvt (15.9 kohm um at ss -40 C) or bootstrapped, sized at the slow, cold
       crossing and at the gate's weak point. The weight bench transfers its step from
       inputs at VCM +/- 0.1 V per side, so incomplete sampling shows in g1_error.
     - The Switch primitive draws nfet_01v8_lvt and pfet_01v8_lvt halves, and the row
       switch_ron_peak holds the example transmission gate's largest on-resistance from
       rail to rail at 2.9 kohm at every corner, each at -40 C and 85 C. The weight bench
       samples VCM +/- 0.1 V and met g1_error on the schematic at every corner, at each
       crossing (0.0125 % at ss -40 C) and in 20 samples at tt.
   * - R6
     - The g1_error row leaves about 1 fF for summing-node coupling.
     - The 0.2 % limit is 1.0 fF of Cs, which a 14 um parallel met3 run (74 aF/um at
       0.4 um spacing) or 12 um2 of summing-node met4 over a Cs bottom plate
       (84 aF/um2) uses up.
     - minor
     - The summing nodes run on reserved tracks with a VCM shield on each side, and
       input and reference nets stay out from under the top-plate straps. The datasheet
       reports the summing-node coupling from the extracted netlist.
     - The capacitor array runs every top-plate net on its own met4 tracks between SH
       shields, away from the bottom-plate tracks. ``gaintk report caps`` and the bench
       caparray_match measure each top plate's coupling on the extracted array, and the
       row caparray_diff_top_coupling holds the largest coupling to another group's bottom
       plate at 0.25 fF (doc/caparray_caps.md). Magic gives capm itself no capacitance,
       which stands as miss:caparray_capm_coupling. step 5: the integrator's layout routes
       the summing nodes and the top plates first with VCM shields beside them and keeps
       other nets' met3 off the top-plate run-outs; its extraction gives 0.26 fF and
       0.33 fF between each top plate and its bottom plate and 1.08 fF between each
       summing node and its output, and g1_error reads 0.045 % at worst in 20 samples at tt
       (signoff run at commit ab8dd8d, "First integrator's layout"). The shields cover 60
       to 69 % of those routes (miss:integ1_shield_coverage)
   * - R7
     - The CI budget has nothing left to cut.
     - At least 85 ngspice runs and four extractions, each run loading the kit in
       4.9 s, leave about 35 s per run in 40 minutes on two cores, and the full gm/ID
       tables come to about 14 MB.
     - minor
     - Each bench is given 30 s of simulation on the RC netlist at one thread. CI builds
       from the committed design point and never rebuilds the full gm/ID tables, and
       the tests use a small committed table with its generator.
     - CI renders the integrator from its committed design point and never builds the
       gm/ID tables, whose tests read a 459 kB slice. On the boosted schematic the gain,
       settle, supply and wake benches take 38 to 58 s at ss on one thread (First
       integrator on the schematic, Bench run times), over the 30 s, which stands as
       miss:integ1_bench_run_time. A fresh clone of commit 126eb49 ran .ci/run under
       ``taskset -c 0,1`` in 2790 s: the integrator's sign-off 1575 s, pytest 981 s and
       the runner's short form 127 s.
   * - R8
     - The wake figure is undefined when the common mode never leaves the band.
     - With the common mode within 3 mV, ``meas ... when dev=0.01 cross=last`` fails
       with "out of interval" while ngspice exits 0, so signoff voids the run and the
       best design fails the row.
     - minor
     - A post script gives wake_ns as the start of the final in-band interval. It is 0
       when the common mode never leaves the band, and the run fails when the common
       mode is still outside at the end. The supply current must also be within 5 % of
       its settled value at that time.
     - ``gaintk.sim.wake`` gives wake_ns as the start of the final in-band interval of
       ocm, scm and the supply current's mean over a period. tests/test_wake.py runs it on
       written waveforms that never leave the band, are still outside at the end, enter
       three times, enter last in turn and sit just inside and just outside each band.
       The wake bench judges ocm and scm at the ends of the phases, because the clock
       edges kick them by tens of mV for a few ns.
   * - R9
     - A bench's own reset draws a new mismatch sample.
     - With tt_mm, ``setseed 11`` and ``reset`` gave 3.88 uA, and an ``alterparam`` and
       ``reset`` inside the bench then gave 1.79 uA from a new sample.
     - minor
     - Every figure of a bench comes from one analysis with no ``reset`` or
       ``alterparam``.
     - tests/test_decks.py runs the deck lint on every bench of the configurations,
       which refuses ``reset``, ``alterparam``, ``setseed`` and a seed option. ``gaintk
       sim`` refuses such a deck too, and draws sample k itself with ``setseed S_k`` and
       ``reset`` ahead of the bench's one analysis. tests/test_runner.py shows that four
       samples of the pd bench differ, and that each gives the same figure whether the
       samples run in one, two or four processes.
   * - R10
     - Only the lock can mark a row out of reach.
     - A project row with the locked row's name is refused ("needs a name of its own"),
       and a row of another name leaves the locked row failing.
     - minor
     - The three attempts and the analysis are kept in doc/attempts/ROW.md, and the
       lock is updated with ``out_of_reach`` once those records stand. Until then the
       row stays in signoff/pending with its best figure.
     - The lock's ``out_of_reach`` mechanism and the records in doc/attempts/ROW.md.
       No row is out of reach. doc/attempts/dc_gain.md holds the two attempts at dc_gain.

Second review
-------------

A second reading of the plan against the specification found four more cases (sections
S1 to S4 of "Design review of the first plan"), and a run of the layout check on an
instanced pair found a fifth (S5). Each of S1 to S4 was worked by hand, because none of
their parts is built yet. Each held for the plan as it then stood, the plan now carries
the fix, and the rule stands in the reason of the open row in signoff/pending that will
carry it until the part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 30 25

   * - id
     - finding
     - failing case
     - fix
     - coverage
   * - S1
     - The summing nodes float in power-down.
     - With the clocks stopped low, SUMP and SUMN rest where leakage puts them. Cs (1 unit)
       against Cf (4 units) pulls their common mode back by a factor of 0.8 a period, so
       a node 0.5 V off still holds 0.5 x 0.8^6 = 131 mV after six periods (300 ns), while
       the tail has about 0.2 V at ss. A bench that starts from an operating point can let
       gmin hold the nodes near VCM and hide this.
     - Switches driven by ENB hold SUMP and SUMN at VCM until the sequencer releases the
       integrator. The wake bench displaces both nodes by an initial condition and
       requires their common mode to settle within 10 mV of its final value as well.
     - HOLD switches tie SUMP and SUMN to VCM until the integrator is released, and
       the wake bench starts them 0.5 V below VCM. The row is met on the schematic.
   * - S2
     - The corner crossings are seen by one bench only.
     - The ranges allow ff devices at 85 C and 1.71 V, where output headroom is least and
       output resistance lowest. The corner table runs ff only at -40 C and 1.89 V, so an
       extracted integrator with 57 dB of gain there would pass the shortest bench and
       every table row.
     - Every bench of integ1 is run once on the extracted netlist at each crossing (ss at
       -40 C, ff at 85 C and 1.71 V, ss devices with low res and cap, ff devices with high
       res and cap) before the corners count as closed.
     - Every bench was run at the four crossings on the schematic of commit 16c9616, and
       every row holds there (Corner crossings of the first integrator). The extracted runs
       stay open as unmet:integ1_corner_crossings.
   * - S3
     - The number coding of the stage outputs is undefined.
     - Reading y3 as two's complement (-8 to 7) and y1, y2 as +/-8 scales stage 3 by 1/8
       in place of 2/15, a 6.25 % error that leaves 0.125 (1 - z^-1)^3 E2 in the output.
       With E2 of power 1/3 and E3 of power (2/15)^2/12, integrating 0.125^2 E2 through
       |1 - z^-1|^6 against 4 E3 through |1 - z^-1|^8 up to pi/16 gives 14.8 dB more
       in-band noise. A word-for-word test against a numpy combination with
       the same coding still passes.
     - y1 and y2 are coded +/-15 and y3 as 2 x code - 15 (units of 1/15). The in-band
       noise of the RTL's output must match the behavioural model's within 1 dB.
     - step 7 (not built yet), held by the rows unbuilt:cancel_h1h4 and
       unmet:cancel_h1h4_match
   * - S4
     - Wake-up is counted from EN.
     - A sequencer that takes the request at 0 ns, turns IBIAS on, waits 400 ns and then
       raises EN, with the common mode in band at 600 ns, reports 200 ns against EN while
       the modulator waited 600 ns.
     - Wake is timed from the request REQ at the sequencer's input, with IBIAS off until
       then, and the order and delays of IBIAS, EN, the precharge release and the
       integrator release are published in the datasheet.
     - The sequencer starts on REQ, and the user guide page Integrator's sequencer gives
       the order and delays of IBON, EN, ENB, PRE and HOLD, which
       tests/test_sequencer.py holds against a hand calculation. The integrator's
       datasheet, written by ``gaintk sim``, gives the order and the two release delays in
       its section Power-up order. ``gaintk.sim.wake`` times the wake-up from REQ's edge.
       The wake bench raises REQ at 25 ns with IBIAS off until then.
   * - S5
     - The layout check refused hierarchy.
     - The clean example pair placed as an R0, R90 or mirrored instance in a wrapper cell
       was reported as "guard ring missing: the p-tap ring carries no pin label", because
       the devices and labels were extracted into the child circuit.
     - The check names nets through the hierarchy and finds rows in the direction in
       which their devices are drawn.
     - tests/test_layout_hierarchy.py, on wrapper layouts written from the example cells

Third review: the gain-boosted OTA
----------------------------------

The plain folded cascode missed dc_gain at four corners, so the plan turned the OTA into a
gain-boosted folded cascode. A reading of the changed plan found five faults (sections T1
to T5 of "Design review of the first plan", third review). The boosted schematic is
built, and each finding below names the run or the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 30 25

   * - id
     - finding
     - failing case
     - severity
     - fix
     - coverage
   * - T1
     - The PMOS-side boosters saturate during the settling step.
     - With the sources at 0.8 times the tail, the fully steered pair empties one folding
       node, its cascode turns off and its booster drives the gate to its rail.
     - serious
     - Each PMOS source carries 1.2 times the tail current (``SLEW_RATIO`` in the sizing).
     - The settle bench at ss: 23.5 ns with the sources at 0.8 times the tail against
       14.9 ns at 1.2 times, with both waveforms in Attempts at dc_gain (Slewing).
       ``signoff run signoff/integ1.toml`` holds settling at every corner.
   * - T2
     - Held gates keep the folded path conducting in power-down.
     - A keep-alive that holds the sources' gates leaves a path through a folding node,
       the pair and the tail, and the boosters' tails add more.
     - serious
     - EN cuts each booster's tail and its mirror, and each booster's output is pulled to
       the rail that turns its cascode off. No gate is held: the bias cut alone keeps the
       wake row, so no keep-alive replica is built.
     - The pd bench at every corner and crossing (at most 0.0065 uA) and the wake bench at
       every corner and crossing and in 20 samples at tt, ss, ff and ff_hot_low.
   * - T3
     - The cascode fault misses the point that sets dc_gain.
     - At the ss edge a short main cascode saturates better, so the edge gain does not
       fall.
     - serious
     - Two faults are planted, short_cascode_l (the four main cascodes at 0.15 um) and
       short_cascode_l_all (every cascode of the OTA), and ``gaintk size`` predicts the
       least gain under each. Neither is caught, and both are listed as misses.
     - tests/test_faults.py applies both patches to a copy and checks the rendered
       netlist. The gain bench on the patched schematic at every corner gives the figures
       in the integrator's report (Faults).
   * - T4
     - Booster loops cannot be broken on the extracted netlist.
     - A phase-margin row needs a series break inside each booster loop.
     - minor
     - The four cascode-gate nets are pins (GCP1, GCP2, GCN1, GCN2). The stability bench
       breaks each loop on the schematic and reads each booster's closed-loop peaking from
       a current injected at its pin, and the two are compared.
     - ``gaintk.sim.stability_bench`` and tests/test_stability_bench.py; the own rows in
       tests/test_own_rows.py at every corner; at ss the peaking reads 49.3 degrees
       against 53.9 degrees by the loop break.
   * - T5
     - A 30 dB booster leaves no room for 68 dB.
     - Boosting multiplies the stack's resistance by at most one plus the booster's gain.
     - minor
     - Each booster has at least 34 dB at its worst point, and ``gaintk size`` writes
       each booster's gain at mid-swing and at the edge beside the edge gain.
     - The design point's predictions at ss (54.1 dB and 41.9 dB at the edge for the
       PMOS-side and the NMOS-side booster) and the loop break's loop gain at 1 kHz at ss
       and vod = 0 (47.3 dB and 44.1 dB). The boosters' gain at the edge is not simulated
       on its own. The gain bench holds dc_gain_68 at every corner.

Fourth review: the floorplan after extraction
---------------------------------------------

The first layout met supply, power-down and weight error on its extraction, but settling
missed its row at ss, wake-up gave no figure and the gain bench read unsettled summing
nodes. A reading of the plan's new floorplan section found four serious faults (U1 to U4 of
"Design review of the first plan", fourth review). The relayout is built, and each finding
below names the run or the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 30 25

   * - id
     - finding
     - failing case
     - severity
     - fix
     - coverage
   * - U1
     - The common-mode swing has another cause.
     - The plates' imbalance explains about 1 mV of the 56 mV between the phases, while
       clock lines couple unequally onto CMC and the CMC-side plates.
     - serious
     - The cause is shown on the extraction first. The net coupling from each phase onto
       CMC and each CMC-side plate stays under 0.25 fF, each phase runs beside its
       complement, and CMC and the plates are shielded.
     - Copies of the first layout's extraction with the couplings removed and, apart, the
       plates equalised, run through the wake bench (First integrator's layout, Wake-up).
       ``gaintk report couplings`` with tests/test_couplings.py, and the wake bench's
       ocm_phase_mv (tests/test_wake.py) in the sign-off run named in the report.
   * - U2
     - The output limits are not where the load is.
     - Each output's 263 to 279 fF lay mostly in the array's planes and the devices' straps.
     - serious
     - Each output's and summing node's load is broken down by counterpart net and by
       where it lies, and the loads follow from a budget of 18.6 ns at ss.
     - ``python -m gaintk.sim.breakdown`` with tests/test_breakdown.py (a lone plate
       against Magic's rules by hand), the breakdowns and the settle figures at the five
       corners in the integrator's layout report.
   * - U3
     - The gain bench's dwell breaks the budget, and a held point breaks the row.
     - A dwell before every pair adds microseconds, and a held DC point has no clocks.
     - serious
     - The bench dwells once after the release and pairs readings of the same phase in
       consecutive periods, each beside a quiet period whose drift must stay under 1 uV.
     - tests/test_post.py (a pair just past 1 uV of drift is refused, and unequal drifts in
       both orders); the bench's run times and figures in the integrator's layout report.
   * - U4
     - The weight-error rule limits the wrong couplings.
     - A 17 um run of BOTP beside TOPP would pass, and DP and DN reach a top plate at
       different edges.
     - serious
     - Couplings that carry the signal take at most 0.1 % of g1 together, and DP and DN
       onto each top plate differ by less than 0.25 fF.
     - ``gaintk report couplings`` with tests/test_couplings.py (a hand calculation, a case
       0.01 fF past each limit, unequal couplings in both orders), run on the built layout
       by ``make check-couplings`` in CI.
   * - W1
     - The boosters start after PRE's release.
     - At ss on the extraction they left their power-down levels 137 ns after the request.
     - serious
     - t_bias is 160 ns.
     - Row wake_release and the locked wake_corners.
   * - W2
     - A short power-down with an input leaves the output common mode high.
     - 1 um NMOS switches pass high outputs to the larger CMFB bank in part.
     - minor
     - 4 um output switches, 8 um HOLD switches; transmission gates failed.
     - Row wake_restart.
