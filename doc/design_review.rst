Design review
=============

The plan was reviewed before design work by working concrete cases through it (headroom, range, stability and start-up at the worst corner, budgets and run time). A second reading of the plan added the case R2-1. The first circuit was then run as it stood (RV rows), and the revised plan was read again by hand (CR rows). The table keeps each finding, the fix that the design carries and the bench, test or run that covers it. Where a figure is not met yet, it stands in ``signoff/pending`` with its value.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With vsense on the OTA's non-inverting input the loop feeds back positively and latches at zero current or with pg near ground.
     - serious
     - The ladder tap drives the non-inverting input and vsense the inverting one. The loop is opened at pg rather than at the non-inverting input, because vsense also moves with the mirror current, and only a break at pg keeps that second path inside the measured gain.
     - ``benches/loop.sp`` prints ``loop_gain_sign`` (+1 at every corner and temperature) and ``benches/converter_op.sp`` prints ``tap_error_mv`` and ``ladder_ratio_pct`` at code 32.
   * - DR-2
     - A straight trim at 30 and 90 C leaves about -2.75 C at -40 C from the rppd TC1 and TC2 curvature of N proportional to T/R(T).
     - serious
     - Fixed curvature term T = u + KAPPA(u - 30)(u - 90). KAPPA is fitted to a whole-converter temperature sweep at tt and code 32 (RV-9), where the element's own curvature cancels most of the rppd's.
     - The sweep bench (``benches/trim.py --sweep``) prints ``kappa_per_k``. The trim bench prints ``residual_c`` and ``residual_straight_c`` (KAPPA = 0). ``tests/test_trim.py`` checks the rppd-only estimate against finite differences.
   * - DR-3
     - The slope ladder was centred wrongly, so slow_cold clamped at code 0.
     - serious
     - R_tap(code) = R_tt(0.77 + 0.0086 code), R_tt 65 kOhm from a whole-converter sweep (RV-3). A chosen code of 0 or 63 is refused.
     - The trim bench prints ``slope_code`` at every corner, held to 4 to 59 by the row ``trim_code``. ``tests/test_trim.py`` refuses codes 0 and 63.
   * - DR-4
     - An inversion coefficient of 0.1 at ff and 110 C moves vsense by 2.9 mV, 6 C after trim.
     - serious
     - Superseded by RV-9: the unit runs in moderate inversion at a long L, where the kit's PSP model shows the smallest curvature and the least spread over corners.
     - ``benches/element.sp`` sweeps temperature at every corner and prints the straight-line error of vsense at -40 and 110 C.
   * - DR-5
     - Leakage into vsense does not scale with the element current, which collapsed to 0.1 nA at ss and -40 C.
     - serious
     - The element is fed from a mirror leg (R2-1), so leakage is compared with the element current (above 100 nA) instead of 0.1 nA.
     - ``benches/element.sp`` prints ``inn_share_pct``, the OTA's gate current onto vsense against the element current at -40 C, at every corner. I(M1) - I(M2) itself was read on the schematic (-0.0007, -0.0003 and -0.0018 % at tt, slow_cold and fast_hot), because the extracted element has no named M2 to probe.
   * - DR-6
     - The Miller zero sat at the loop crossover and the margin came out at 40 to 50 degrees.
     - serious
     - First stage 0.3 uA, second at least 1.7 uA, Cc near 1.3 pF.
     - ``benches/loop.sp`` at -40, 27 and 110 C, codes 0 and 63, every corner.
   * - DR-7
     - A 32-cycle window holds about 63 counts, so one count is 1.6 % of a scaled count.
     - serious
     - ``count_error`` is printed in raw window counts, and the model is compared with f times 4096 us.
     - ``benches/sensor.sp`` prints ``raw_count``, ``f_window``, ``count_error`` and the scaled ``count``. The model bench (``benches/model.py``) compares the model's count at 27 C and code 32 with f times 4096 us of its own whole-circuit conversion, in the row ``model_agreement`` at every corner.
   * - DR-8
     - One count of simulation error moves the -40 C residual by up to 0.3 C.
     - minor
     - At least 20 periods after the first, a 10 ns maximum step, gear integration at reltol 1e-4 with trtol=1, and a convergence check at reltol 1e-5.
     - The convergence bench (``benches/trim.py --convergence``) and the project's row ``count_convergence``, whose figure the datasheet's results give.
   * - DR-9
     - With the offset centred between the insertions, half a slope step gives about 0.5 C at -40 C.
     - minor
     - The offset centres the remaining error at 35 C.
     - ``tests/test_trim.py`` cases whose best codes are 4 and 59.
   * - DR-10
     - The CPU budget was undercounted.
     - minor
     - 24 transients a corner, one ngspice session a mismatch sample (``hibtherm/session.py`` drives ngspice in pipe mode, so alterparam and reset keep the draw), and conversions that start from the operating point.
     - The trim bench prints ``conversion_cpu_s``, and the README records the CPU time of one conversion and of CI. The circuit faults aim at short rows: ``operating_point`` (converter_op bench) and ``conversion_typical`` (one sensor run at tt), and the logic fault at the logic bench.
   * - R2-1
     - The element ran on M1's own off-current, about 0.1 nA at ss and -40 C, and vsense settled with a time constant of milliseconds after power-up, so start-up missed 20 us and early conversions read low. The startup bench stepped en from a settled vsense and hid this.
     - serious
     - Self-cascode element with both gates on M1's drain, fed from its own mirror leg. The startup bench begins with vsense discharged and prints the least element current after start-up.
     - ``benches/startup.sp`` (``time_us``, ``ielem_min_na``) at -40 and 110 C, every corner.

   * - RV-1
     - The first-cut element (0.6/0.3 um units) sat in moderate inversion. vsense was 97 to 109 mV at tt and 27 C instead of 68 mV and rose 26 mV from 0.1 to 1.5 uA, so the count was far from proportional to T.
     - serious
     - New element from one 3.5/4 um unit, M1 six units, with a follower on the gates, a diode pull-down and its own mirror leg at about 0.2 of the loop current. vsense is 67 mV at tt and 27 C.
     - ``benches/element.sp`` prints vsense from -40 to 110 C, the line error, ``current_gain``, ``margin_110_mv``, ``gate_height_mv`` and ``inn_share_pct`` at every corner.
   * - RV-2
     - A positive-feedback path through vsense gave 13 degrees of margin at tt, -40 C, code 63, and a second state with pg at 0.06 V at ss, -40 C, code 0.
     - serious
     - vsense's current gain is held near 0.15, and the cascode bias comes from its own branch (CR-1).
     - ``benches/loop.sp`` at -40, 27 and 110 C, codes 0 and 63, rows ``phase_margin`` and ``one_state``, and ``benches/uic.sp``, row ``uic_settling``.
   * - RV-3
     - The ladder was centred for the 100 mV element, so the tt trim picked code 3.
     - serious
     - R_tt re-centred to 65 kOhm from a whole-converter sweep at tt, which gave 25.2 counts/K at code 32.
     - Rows ``trim_code`` and ``trim_code_mismatch`` (4 to 59).
   * - RV-4
     - The trim benches listed only trim_ladder in their cells and never ran, and the tt readback stopped with "timestep too small".
     - serious
     - Every command bench lists the eight leaves. Conversions use trtol=1 and start from the operating point.
     - The trim bench at every corner and trim_mc at 20 samples, in CI.
   * - RV-5
     - One 27 us conversion transient took 133 s of CPU at tt.
     - serious
     - Conversions start from the operating point with .ic on the capacitor, use a 10 ns maximum step, count 20 periods and stop just past the last counted edge.
     - The trim bench prints ``conversion_cpu_s``. The figure is above the 20 s aim (see ``doc/design_notes.md``).
   * - RV-6
     - The loop bench took a margin from one code when the other failed to measure.
     - serious
     - Every bench that loops over cases prints no figure unless every case measured.
     - ``benches/loop.sp``, ``benches/converter_op.sp``, ``benches/element.sp`` and ``benches/startup.sp``.
   * - RV-7
     - Supply current was 13.6 uA at tt against a plan of 10.5 uA.
     - minor
     - Element leg cut to 0.2 of the loop current and the start-up sink to about 0.1 uA. The converter operating-point bench prints every branch.
     - Row ``supply_current`` from ``benches/sensor.sp``, and ``benches/converter_op.sp``.
   * - RV-8
     - Startup and element benches were missing, and the README said "not measured yet" for measured rows.
     - minor
     - Both benches exist and run in CI, and the README's results name their runs.
     - CI.
   * - RV-9
     - The element has a curvature of its own in the kit's PSP model, from -10 to -13 C at -40 C for L = 0.3 to 0.5 um to near zero in moderate inversion at L = 4 to 8 um.
     - serious
     - Unit chosen from a sweep with the element current following 0.2 vsense/R_tap(T) at tt, ss and ff and codes 0, 32 and 63 (table in ``doc/design_notes.md``). KAPPA comes from a whole-converter sweep.
     - ``benches/element.sp`` at every corner, the sweep bench, and the trim bench's ``residual_c`` with and without KAPPA.
   * - CR-1
     - pc was taken from the element's node, which left the ladder leg's mirror device 3 to 68 mV at ss and -40 C.
     - serious
     - pc comes from a branch of its own with a replica of the main unit, fed from an uncascoded leg so that it opens with pg. Every main device keeps its own saturation voltage plus at least 54 mV at every corner.
     - Row ``mirror_headroom`` from ``benches/converter_op.py`` (each main and cascode device's source-drain voltage less its own saturation voltage, codes 0, 32 and 63, every corner).
   * - CR-2
     - No sizing alone kept M1 saturated at ff and 110 C.
     - serious
     - An NMOS follower from M1's drain drives the gates.
     - ``benches/element.sp`` prints ``margin_110_mv`` and ``gate_height_mv``.
   * - CR-3
     - A 0.05 % settling limit let a drifting run pass with its mean 2 counts off.
     - serious
     - The period may move at most 0.01 % between the first and last five counted periods, or the conversion fails.
     - ``hibtherm/measure.py`` (``period_drift``) with its tests, used by every conversion.
   * - CR-4
     - Seeded operating points cannot show a second state, and the conversion's operating point holds the oscillator at its balanced point.
     - serious
     - Open-loop pg sweep in the loop bench and a uic transient in the uic bench. Conversions set .ic on the capacitor and fail when the operating point needed the transient fallback.
     - Rows ``one_state`` and ``uic_settling``. ``hibtherm/session.py`` raises on "transient op started".
   * - CR-5
     - The follower loop with equal bias had about 6 degrees of margin.
     - serious
     - Element at about 0.2 of the loop current, a diode pull-down on the gates and 0.5 pF of MIM on M1's drain.
     - Row ``follower_margin`` from ``benches/element.sp``, codes 0 and 63, every corner.
   * - CR-6
     - With vsense rising with its current, 1/N is not linear in the code, and a straight line through codes 8 and 56 reads 0.6 C high.
     - serious
     - Counts at codes 8, 32 and 56 and a quadratic through them. The quadratic is taken in ln R_tap, because one in the code itself misses counts that bend as R^1.17 by 1.6 counts at code 4.
     - ``tests/test_trim.py`` (bent counts), and row ``trim_prediction``: the trim bench converts at the chosen code at 30 and 90 C and prints the measured minus the predicted count.
   * - CR-7
     - A ratio for 70 mV doubles M1's inversion level, and a fixed current hides part of the curvature.
     - serious
     - The sweep follows the loop current and holds the current gain at or below 0.2 at code 0 and 110 C.
     - ``benches/element.sp`` prints ``current_gain`` at every corner.
   * - CR-8
     - The converter is steeper than proportional to T, so R_tt near 69 kOhm would put fast_hot near code 62.
     - serious
     - R_tt set from a whole-converter sweep.
     - Row ``trim_code`` at every corner.
   * - CR-9
     - A long-L element can lift M1's drain above what a cascoded leg leaves at 1.08 V.
     - serious
     - The element leg has no cascode, and the follower is long and narrow, so ielem stays near 0.77 V at ss and -40 C.
     - Row ``mirror_headroom`` (the element leg's source-drain voltage is one of the devices judged) and ``ielem_m40_v`` from ``benches/element.sp``.
