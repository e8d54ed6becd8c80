Design review findings
======================

The findings come from the plan's design review, written before any design work, and from a second review of the plan, which filed three more cases, and from the review of the monitor and lean-comparator plan, whose findings 9 and 13 touch the comparator and findings 10 and 11 the monitor. Row V is a fault found in the Verilog model after the reviews. This table keeps each finding with its failing case, its fix and the test or run that covers it. A finding whose test comes with a later part names that test and says that it has not run yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 26 26 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The servo pinned out to the common mode
     - blocker
     - An inductor from out to inn forces out to equal vcm at DC, so out moves 0.6 V between the two CMRR points and the bench reads 1/A plus or minus 1/CMRR. An ideal amplifier of 63 dB gain with no common-mode gain read 63 dB of CMRR, and Example 7-7 read about 13 dB instead of 37.56 dB.
     - A bench-only error amplifier drives inn through the inductor and holds out at vdd/2 at every point. A servo deck prints its figure only when out is within 1 mV of vdd/2.
     - ``tests/benches.rs``, run by ``make test`` in CI: on an ideal amplifier of 63 dB and 80 dB the CMRR bench reads 60, 70 and 80 dB within 0.5 dB and the offset bench reads the built-in offset within 10 uV, and Example 7-7 through the gain and CMRR benches agrees with the theory within 1%. A servo that cannot settle prints no figure.
   * - 2
     - The current budget could not meet the delay row
     - blocker
     - At ff, 3.6 V, 125 C, vcm 0.9 V and 150 nA of ibias, the first-stage output must climb about 2.5 V driven by about 0.1 ISS. With 1 uA in all the best split gave 14.6 us.
     - The current budget is raised to a few uA against the 10 uA limit, and both stages are modelled for the delay. The hand-sized design spends more on the tail and the sink (see the hand sizing note).
     - The delay row is measured on the extracted netlist at every corner by ``signoff run``, and the fault ``second_stage_bias_halved`` must fail it. The sizer models both stages and predicts the delay with the sink halved, and ``doc/prediction.md`` puts each predicted delay beside the measured one.
   * - 3
     - The plain-tail fault is caught thinly or missed
     - serious
     - A 0.45 um tail at 200 nA still has 5 to 10 Mohm, and the mirror cancels a common tail change in weak inversion, so the worst of 30 samples lands between 58 and 62 dB.
     - The fault shortens the whole tail mirror unit and removes the cascode. The load is long and strongly inverted, so the load's current mismatch makes the tail impedance show in CMRR. The CMRR bench prints both the range figure and the worst 50 mV step.
     - The fault entry ``tail_cascode_removed``, run by ``signoff run`` in CI, and its early run in ``doc/fault_runs.md`` (worst sample 56.8 dB, 147 of 180 samples under 60 dB). The sizer predicts the faulted CMRR (``cmrr_plain_tail`` in ``design/prediction.csv``).
   * - 4
     - The cascoded tail had no headroom at the planned pair size
     - serious
     - At ss, -40 C and vcm 0.9 V the common source sits at 0.21 to 0.27 V, which leaves 0 to 14 mV for the two tail devices above their saturation voltages.
     - The pair runs in weak inversion at a large W/L, and the cascode gate comes from its own bias branch. The margin of each tail device is checked at every corner and both ends of the common-mode range (see case 2 of the second review).
     - The sizer keeps a design only when MT and MTC each hold 25 mV and both together 50 mV, at every CI corner and crossing and both ends of the range. ``tests/sizer.rs`` rejects a window 1 mV under either margin and keeps one at it, and compares the sizer's tail, cascode-source and cascode-gate voltages with an ngspice operating point within 5 mV.
   * - 5
     - Views needed sign-off output before sign-off ran
     - serious
     - The Verilog delay, the datasheet and the prediction table read ``report.json``, which a clean checkout lacks, and every fault rebuilds the views in a copy.
     - ``make views`` writes only what comes from the design value (netlist, GDS and LEF). Reports are written by a later ``make report``.
     - ``.ci/run`` rebuilds the views in a clean clone before the tests and the sign-off, and compares the committed netlist and design value with the rebuilt ones. Each of the three faults builds ``make views`` in its own copy during ``signoff run``.
   * - 6
     - The monitor as a sign-off configuration could never be released
     - serious
     - With no layout, every binding row of the monitor fails, and a release admits no pending row.
     - In this release the monitor is judged by ``signoff sim signoff/monitor.toml BENCHES --schematic`` and stays out of ``signoff run``.
     - Replaced by finding 11 of the monitor review (below). The monitor is judged by ``signoff run`` whole, and no release is cut while its layout items are pending.
   * - 7
     - CI time and fault copies on a 2-core machine
     - serious
     - About 570 ngspice runs and five copies of the project. A views target that re-ran the fitting would add about 24 core-minutes.
     - Views never depend on the fitting, and CI prints the core count and each stage's time.
     - ``.ci/run`` prints the core count and each stage's time on every run, including ``make fit`` and the sign-off with its faults. It has not been run on a 2-core machine.
   * - 8
     - The offset budget used a per-device mismatch coefficient
     - minor
     - The kit's 7 mV um and 4.5 mV um are per device, so a pair's difference is 9.9 and 6.4 mV um. Sizing with 7 gives a real 3 sigma of 4.7 mV instead of 3.5 mV.
     - The sizer uses the pair-difference coefficient fitted from device-pair Monte Carlo runs and adds the systematic term.
     - ``make fit`` fits the pair-difference coefficients from device-pair Monte Carlo runs (``fit/mismatch.csv``), and ``tests/mismatch.rs`` holds them near sqrt(2) times the kit's figure. The sizer's offset model reads them and adds the systematic term.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 30 20

   * - #
     - Case
     - What held
     - Rule now
     - Status
   * - 9.1
     - The crossing study ran only the shortest bench
     - The supply bench reads a few uA at any crossing, whatever the delay, CMRR and offset do. At sf, 3.6 V and 125 C the fast PMOS keeps VSG5 small while the slow NMOS pair lowers the common source, so the first stage swings further than at ff.
     - The crossing study runs the gain, CMRR, offset and delay benches at every crossing (sf and fs at 2.7 V and 3.6 V, at -40 C and 125 C), at the rows' vcm and ibias values.
     - Fixed. ``make crossings`` runs the supply, gain, CMRR, offset and delay benches on the extracted netlist at nine crossings (``signoff/crossings.toml``) with the rows' own conditions and samples, and writes ``doc/crossings.md``. In its run (commit 7f4701e) every binding row was met, and the slowest falling edge was 3.20 us at sf, 3.6 V and 125 C, above the 3.17 us at ff. The CMRR stretch row of 75 dB was missed at sf and 125 C (74.48 dB at 3.6 V and 74.82 dB at 2.7 V, worst samples). A stretch row does not bind, so the design was not changed for it.
   * - 9.2
     - The tail window is a sum and can hide one tail device in triode
     - The two drain-source voltages add up to the common-source voltage, so their sum says nothing of the split between MT and MTC.
     - MT and MTC must each stay at least 25 mV above saturation at every corner and crossing, and their sum at least 50 mV.
     - Fixed. The sizer holds each device at 25 mV and the sum at 50 mV (``sizer::window_holds``), tested in ``tests/sizer.rs``. The sizer checks this at 200 nA of ibias. ``sim/tail_window/run.sh`` on the sized netlist (schematic level, commit 4fd5a32) confirms 25.7 mV as the least MTC margin at 200 nA (ss, 2.7 V, -40 C, vcm 0.9 V). At the ends of the ibias range the split narrows: MT falls to 14.8 mV at 150 nA (fs, 2.7 V, 125 C, vcm 0.9 V) and MTC to 10.8 mV at 250 nA (ss, 2.7 V, -40 C, vcm 0.9 V). Both stay above saturation, but under 25 mV, so this is still open for the ibias ends. ``make ibias-ends`` (commit 67e665a, ``doc/ibias_ends.md``) shows what the narrower split costs on the extracted netlist. The worst CMRR sample is 75.35 dB at 150 nA and 76.63 dB at 250 nA, against 76.04 dB at 200 nA. At 250 nA, ss and -40 C it is 76.73 dB. Gain and offset hold as well, so the narrow split does not show in any row.
   * - 9.3
     - The fast-ramp row can pass while ok never falls
     - With about 0.6 to 1 uA into 1 pF, ok falls at under 1 V/us, slower than a 1 V/us supply, so ok follows vdd down. A bench that counts crossings of a fixed 1.65 V still sees two changes.
     - Before its limits are locked, the fast ramp is defined as 0 V to 3.6 V, a hold, a fall to 2.7 V and a hold. ok is counted against the instantaneous vdd/2 and must be low within 5 us of vdd passing the falling threshold.
     - The monitor is not built yet. The rule stands in the reason of the row ``jolly-pair:monitor:fast_ramp`` in ``signoff/pending``.
   * - 9 (monitor review)
     - The 5% delay-model rule could not be met by one factor and could not fail with one factor a corner
     - Against the extracted delays of a3931a9's design the model's first-stage term was 16% high at ff and 25% low at ss, so one scale factor could not bring both within 5%, and a factor fitted at each corner on the same runs would agree by construction.
     - Only the first-stage term is calibrated, on one design, from its extracted o1 wiring capacitance and the o1 swing that ``sim/delay_calibration/run.py`` measures on each edge at vcm 0.9 and 1.5 V. Each level is kept relative to the model's own common source or balanced o1 and averaged over the CI corners, with one scale on the o1 capacitance for each edge and common mode. The agreement is tested on designs that the calibration did not use. The delay margin is 90% of the limit, and nothing else.
     - Calibrated (``fit/delay_calibration.csv``, rebuilt by ``make calibration`` in CI and by ``tests/delay_model.rs``). On the calibration design the falling edge lies within -3.7% to +5.5% of the extraction and the rising edge within -11.7% to +10.4%. On the second sizing kept in ``tests/cases/delay_second_design.toml`` (half the sink, not used by the calibration) the worst delay lies within 5% at tt and ss (-2.5% at ss) and 5.9% high at ff (5.206 us predicted, 4.917 us measured), a listed miss of ``tests/delay_model.rs``. The rising edge reads 22% to 56% high there, because the second-stage term of the rising edge takes M5's drive as twice the sink. The falling edge sets the delay row on every design sized so far.
   * - 10
     - Start-up in the ramp benches
     - An ideal ibias source biases the comparator at vdd = 0 and hides its start-up, and a slow bench that takes the first crossing of ok through vdd/2 reads 0 V, where both sit at the start.
     - Every monitor bench feeds ibias from a PMOS mirror on vdd whose reference sink stops at ground, so the block gets ibias only once vdd clears the mirror's VSG. The slow bench takes the rising threshold at the first crossing after vdd passes 1 V and the falling one at the first crossing after vdd has peaked, and prints its own edge count. No figure is printed for a crossing that is not found.
     - Slow bench: ``tests/monitor_benches.rs`` runs ``benches/monitor/slow.sp`` on stand-ins whose ok sits at 0 V with vdd at the start, follows vdd to 0.6 V, or glitches between 0.90 and 0.98 V, and each reads the true thresholds within 1 mV with two edges. A glitch above 1 V counts four edges, and a stand-in that never crosses prints no threshold. On the monitor (``signoff/monitor_ramps.toml``) every sample of 30 at the three CI corners read thresholds near 2.9 V and 3.0 V with two edges. Fast bench: ``tests/monitor_fast.rs`` runs ``benches/monitor/fast.sp`` on stand-ins with a glitch from 0.3 to 0.6 V (two edges), from 0.9 to 1.1 V (three edges) and from 1.02 to 1.1 V (four edges), each with the true delays. On the monitor at the three CI corners (no samples) ok stays under 1 mV while vdd is under 1 V, the bench counts two edges, and with the comparator's schematic netlist the rise reads 0.68 to 0.98 us against 10 us. The rise is set by the start-up of vcasc, not by the ibias node, and with the comparator's extracted netlist in its place the rise fails its limit at tt_3v3_27 and ss_2v7_m40.
   * - 11
     - The monitor's CI gate
     - ``signoff sim`` judges only the rows of the configuration that it reads and ignores ``signoff/pending``, so a configuration that lost its include would gate nothing.
     - ``signoff/monitor.toml`` includes the locked limits, gives the monitor ``layout = ""``, and CI runs ``signoff run`` on it whole after the comparator's run. Each row's layout item stands in ``signoff/pending`` until the next release.
     - ``.ci/run`` runs ``make signoff-monitor``, which runs ``signoff run`` on ``signoff/monitor.toml`` whole and fails when it fails. ``tests/monitor_config.rs`` checks that ``signoff/monitor.toml`` keeps its include and ``layout = ""``, lists the four benches and plants both monitor faults on the schematic items that they must fail.
   * - 13
     - Halving an odd sink
     - The fault patch halved M6 with an integer division, so a count of 7 became 3, a larger cut than its header says.
     - The fault halves the sink exactly. An even count is halved, and an odd count keeps its units, which take a copy of the sink unit at half its width on the 5 nm grid. A design whose half finger would fall under 0.3 um or off the grid is refused with a message, never given a rounded count.
     - Fixed. ``tests/patches.rs``, run by ``make test``, plants every fault in the present design value and in copies with sink counts of 2, 3, 7 and 14, tail counts of 2 and 3, a 0.375 um load finger and an odd sink at a 0.6 um finger, builds each with ``jolly-pair views`` and checks that M6 carries exactly half its width and that the patch's text says what it plants. An odd sink with a 0.59 um or 0.605 um finger is refused.
   * - 14
     - The ramp rows gave no reason
     - signoff refused the ramp benches.
     - The locked ramp rows gained a reason, so the stand-in and its ``tool:`` rows went.
     - Run MONITOR-LOCK-7cab77c judged every ramp row on the schematic and caught both faults.
   * - V
     - The model swallowed short pulses
     - An inertial worst delay dropped a 1 us pulse that the extracted circuit passed.
     - Each edge's own worst delay, as a transport delay.
     - Row ``model_edges`` and fault ``model_inertial_delay``.
