Design review
=============

The plan was reviewed before design work by working concrete cases through it (headroom, range, stability and start-up at the worst corner, budgets and run time). A second reading of the plan added the case R2-1. The table keeps each finding, the fix that the design carries and the bench, test or run that covers it. Where a figure is not met yet, it stands in ``signoff/pending`` with its value.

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
     - Fixed curvature term T = u + KAPPA(u - 30)(u - 90), KAPPA computed from the kit's rppd TC1 and TC2 in ``hibtherm/trim.py``.
     - The trim bench prints ``residual_c`` and ``residual_straight_c`` (KAPPA = 0). ``tests/test_trim.py`` checks KAPPA against finite differences.
   * - DR-3
     - The slope ladder was centred wrongly, so slow_cold clamped at code 0.
     - serious
     - R_tap(code) = R_tt(0.77 + 0.0086 code). A chosen code of 0 or 63 is refused. With the first-cut element R_tt is 97 kOhm, and slow_cold still chooses code 0 (see ``doc/design_notes.md``).
     - The trim bench prints ``slope_code`` at every corner. ``tests/test_trim.py`` refuses codes 0 and 63.
   * - DR-4
     - An inversion coefficient of 0.1 at ff and 110 C moves vsense by 2.9 mV, 6 C after trim.
     - serious
     - The element's L and W keep M2's inversion coefficient low at ff and 110 C.
     - ``benches/element.sp`` sweeps temperature at every corner and prints the straight-line error of vsense.
   * - DR-5
     - Leakage into vsense does not scale with the element current, which collapsed to 0.1 nA at ss and -40 C.
     - serious
     - The element is fed from a mirror leg (R2-1), so leakage is compared with the loop current instead of 0.1 nA.
     - ``benches/element.sp`` prints the current balance of the element at -40 C.
   * - DR-6
     - The Miller zero sat at the loop crossover and the margin came out at 40 to 50 degrees.
     - serious
     - First stage 0.3 uA, second at least 1.7 uA, Cc near 1.3 pF.
     - ``benches/loop.sp`` at -40, 27 and 110 C, codes 0 and 63, every corner.
   * - DR-7
     - A 32-cycle window holds about 63 counts, so one count is 1.6 % of a scaled count.
     - serious
     - ``count_error`` is printed in raw window counts, and the model is compared with f times 4096 us.
     - ``benches/sensor.sp`` prints ``raw_count``, ``f_window``, ``count_error`` and the scaled ``count``.
   * - DR-8
     - One count of simulation error moves the -40 C residual by up to 0.3 C.
     - minor
     - At least 20 periods after the first, a 10 ns maximum step, gear integration at reltol 1e-4 with trtol=1, and a convergence check at reltol 1e-5.
     - The convergence bench (``benches/trim.py --convergence``) and the project's row ``count_convergence``: 0.074 count at tt on the schematic (CI's ``signoff run``).
   * - DR-9
     - With the offset centred between the insertions, half a slope step gives about 0.5 C at -40 C.
     - minor
     - The offset centres the remaining error at 35 C.
     - ``tests/test_trim.py`` cases whose best codes are 4 and 59.
   * - DR-10
     - The CPU budget was undercounted.
     - minor
     - 24 transients a corner, one ngspice session a mismatch sample (``hibtherm/session.py`` drives ngspice in pipe mode, so alterparam and reset keep the draw), and conversions that start from the operating point.
     - The trim bench prints ``conversion_cpu_s``, and the README records the CPU time of one conversion and of CI.
   * - R2-1
     - The element ran on M1's own off-current, about 0.1 nA at ss and -40 C, and vsense settled with a time constant of milliseconds after power-up, so start-up missed 20 us and early conversions read low. The startup bench stepped en from a settled vsense and hid this.
     - serious
     - Self-cascode element with both gates on M1's drain, fed from its own mirror leg. The startup bench begins with vsense discharged and prints the least element current after start-up.
     - ``benches/startup.sp`` (``time_us``, ``ielem_min_na``) at -40 and 110 C, every corner.
