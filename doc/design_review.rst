Design review
=============

The plan was reviewed before design work by working concrete cases through it (headroom, range, stability and start-up at the worst corner, budgets and run time). A second reading of the plan added the case R2-1. The first circuit was then run as it stood (RV rows), and the revised plan was read again by hand (CR rows). The built design was then reviewed against noise, the reference, recovery and its layout (NR rows). The table keeps each finding, the fix that the design carries and the bench, test or run that covers it. Where a figure is not met yet, it stands in ``signoff/pending`` with its value.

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
     - pc hangs from VDDA through two diodes in a branch of its own, fed from an uncascoded leg so that it opens with pg. Every main device keeps about 0.3 V at ss, -40 C, 1.08 V.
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
   * - NR-1
     - The count carries flicker noise that the silent transient hides: 9.3 counts rms from 1 Hz at tt, two thirds from the OTA's 2/1 um input pair and one third from the mirror. The trim carries insertion noise to -40 C with a gain of 2.46, so a part trimmed with one conversion per code reads about 1.0 C rms off there.
     - serious
     - The OTA's pair is 12/2 um with 6/18 um loads, which cut the OTA's flicker power about 15 times (model bench at tt, doc/design_notes.md). Mirror units of 6/12 um cut the mirror's about 47 times and, with that OTA, brought the count noise to 3.6 counts rms from 1 mHz at tt (model bench on the extracted core, doc/design_notes.md), but the start-up could not be made to work with both. A start-up that clamps the OTA's first stage during the hold met the start-up rows, and left uic_settling and recovery failing at slow_cold because the element leg then leaves saturation (doc/design_notes.md), so the mirror keeps its 6/1 um units for now and the mirror is the larger part of the noise. The 0.1 C row stays open. The trim averages four conversions at each code.
     - Rows ``count_noise`` (model bench) and ``noise_residual`` (trim bench) at every corner, ``tests/test_noise.py``, and ``tests/test_trim.py`` for repeated counts.
   * - NR-2
     - A mirror unit at a lower gm/ID needs more source-drain voltage than the weak-inversion bias diode leaves at fast_hot, and a headroom row in weak-inversion terms would pass a device in triode.
     - serious
     - The headroom row judges each leg device's Vsd less its own saturation voltage. A replica bias for pc was built with the 6/12 um units and left out with them until the start-up is redesigned (doc/design_notes.md).
     - Row ``mirror_headroom`` (``benches/converter_op.py``) at codes 0, 32 and 63, every corner, and ``tests/test_converter_op.py``.
   * - NR-3
     - The count goes as T/vref, so a linear reference drift leaves alpha (T - 30)(T - 90) after trim, and a bandgap's parabola within a 0.1 % box leaves about 0.5 C.
     - serious
     - The datasheet states vref's limits (straight-line deviation, temperature coefficient, line regulation, source impedance, decoupling). The model takes a linear and a parabolic drift.
     - The model bench prints ``vref_linear_residual_c`` and ``vref_parabola_residual_c``, ``hibtherm-model --vref-alpha --vref-box``, and ``tests/test_model.py``.
   * - NR-4
     - A supply dip with en tied high might leave the converter at zero current, and a watchdog that samples osc_out at 1 MHz misses its pulses.
     - serious
     - The recovery bench shows that the loop restarts by itself, because vsense and pg hold a few pA through a dip to 0.5 V. The counter's watchdog counts osc edges in a 3-bit Gray counter and flags the conversion, rather than holding the analog enable.
     - Row ``recovery`` (``benches/recovery.sp``) at -40 and 110 C at every corner, and the fault ``tests/faults/startup_hold_polarity.patch``.
   * - NR-5
     - A conversion that spans an outage returned a count 0.7 % low with done high, and a silent oscillator held the counter until rst_n.
     - serious
     - An oscillator stop or a low en during a window ends the conversion with error high and count 0. The hand-back gives up after 16 clk_ref cycles.
     - Rows ``logic_bench`` and ``logic_reset`` (outage mid-window, en low, silent oscillator, outage over the hand-back, each followed by a normal conversion).
   * - NR-6
     - A noise and mismatch row on the model's nominal error would pass where the transistors' error is three times larger.
     - serious
     - The noise-aware row adds three times the noise that the insertions and the reading carry to the trim bench's own error at each temperature and supply, with the noise from the trim bench's own .noise at the chosen code.
     - Row ``noise_residual``, ``hibtherm/noise.py`` and ``tests/test_noise.py``.
   * - NR-7
     - The estimate started at 1 Hz, while insertions are minutes apart and a part lives ten years.
     - serious
     - The count noise is integrated from 1 mHz. Flicker from 3 nHz to 1 mHz is printed as a drift estimate.
     - The model bench prints ``count_noise_counts``, ``count_noise_c``, ``drift_noise_counts`` and ``drift_noise_c``.
   * - NR-8
     - Degenerated NMOS loads at a third of the pair's gm and a much larger pair raise the Miller capacitor and the gate current onto vsense.
     - moderate
     - A degenerated OTA latched into a second state with nine times its tail current, and a pair above about 28 um2 a side breaks the 0.01 % gate-current target at ff and 110 C, so the loads are long (6/18 um) instead and the pair is 24 um2 a side. The Miller capacitor is 3 pF and the second stage keeps its 1.8 uA. Chopping, or a thick-oxide pair, remains to be tried.
     - ``signoff run signoff/vi_ota.toml`` (row ``dc_gain``), rows ``phase_margin`` and ``uic_settling``, and doc/design_notes.md.
   * - NR-9
     - Drawing the oscillator could slow conversions by half and push CI past 30 min.
     - serious
     - One conversion at tt, 27 C and code 32 was timed with the oscillator leaves and the start-up extracted before their layout keys went into the models configuration: 31.1 s of transient CPU against 32.0 s with them on the schematic, run side by side, because their reduced netlists add 131 capacitors and 40 devices to the core's 521 capacitors and 328 devices. No transient per sample was cut. The coupling of the oscillator's leaves and of the start-up is grounded in the models configuration, not for CPU but because transients with it kept between nets stalled at oscillator trips in two CI runs. The dead time reads 2.12 % that way against 2.26 % with the coupling kept, and the analog top's own row converts on the whole extraction with every coupling kept (doc/design_notes.md).
     - The scratch timing in doc/design_notes.md ("Analog top"), and README, Run time, which records CI's wall time and CPU for each bench. The CI run of revision 28609f1 took 58 min and 251 CPU-min, so the 30 min bound is not yet met (doc/design_notes.md, "CI time with the drawn macro").
   * - NR-10
     - A first conversion in a duty-cycled mode cannot be judged on a full window, and a floored fast-window offset biases the reading.
     - moderate
     - Not part of this work.
     - None yet.
   * - NR-11
     - The README's main command failed in a fresh clone and printed an untrimmed reading.
     - serious
     - ``make reading`` builds the counter and the extracted core and converts at 27 C with the typical part's codes (``hibtherm/typical_trim.json``), printing the trimmed reading beside the count.
     - Run in a fresh clone with an empty HOME, and ``tests/test_reading.py``.
   * - NR-12
     - Metal over odd ladder columns only, base segments of another width, single-finger OTA loads without dummies, the Miller capacitor's bottom plate on the first-stage node, a netlist reduction that grounds coupling by default and drops devices uncounted, and unreadable layout pictures.
     - moderate
     - Metal2 runs over every unit column and both dummies. The base is 89 unit segments and a parallel pair. The OTA's loads are ABBA with dummies and the Miller capacitor's bottom plate is on out. The reduction grounds coupling only with --grounded and fails when the shorted devices it drops differ from the dummies that the layout script drew. The pictures carry a scale bar and a legend at 8 px/um, small cells at 24 px/um and the analog top at 5 px/um with its block names, with close views of the mirror's centre and the ladder's end.
     - ``signoff run`` of each drawn block (DRC, LVS, own row), ``tests/test_reduce_netlist.py`` and ``make pictures``.
   * - NR-13
     - Each oscillator reset kicks pg and leaves ripple on the ladder current, and the loop bench's operating point at tt, -40 C needed the transient fallback.
     - minor
     - The loop bench's pg sweep starts 0.1 V below VDDA, off the open copy's zero-current point, which needed the fallback. The startup bench prints the ripple of each case.
     - Row ``direct_operating_point`` (``benches/op_check.py`` counts the fallbacks in the loop bench's log) and the startup bench's ``ripple_a_pct`` and ``ripple_b_pct``.
   * - NR-14
     - At fast_hot the trimmed error bent up by about 0.8 C from 90 to 110 C.
     - serious
     - A DC sweep at ff on the schematic (doc/design_notes.md) named the OTA's input offset as the cause (+0.91 C at 110 C), growing as the OTA's gain fell, with the reset switch's leakage bending the other way (-0.35 C). The OTA's second stage now sits at the loads' density, so the offset stays within 0.02 mV of a straight line. The remaining bend has the other sign.
     - The trim bench at fast_hot and the sweep recorded in doc/design_notes.md.
   * - NR-15
     - Datasheet gave a superseded KAPPA and claimed the trim removes the top's wiring.
     - moderate
     - Shipped KAPPA and example given; Results says trimmed rows omit the top's wiring.
     - No test; datasheet read against hibtherm/trim.py.
