# Corner crossings

The three sign-off corners move process, passives, supply and temperature together. Slow transistors always meet high-resistance passives, the low supply and cold, and fast transistors meet the opposite. A block can still fail where these part ways, so each block's shortest bench is also run once at the crossings that the specification's ranges allow. This run is made by hand before the corners count as closed, and CI does not make it.

| Corner | MOS | res, cap, hbt | VDDA | Temperature |
|---|---|---|---|---|
| ss_hot_low | ss | wcs | 1.08 V | 110 C |
| ff_cold_high | ff | bcs | 1.32 V | -40 C |
| ff_hot_low | ff | bcs | 1.08 V | 110 C |
| ss_bcs | ss | bcs | 1.08 V | -40 C |
| ff_wcs | ff | wcs | 1.32 V | 110 C |

## Running the crossings

Run the crossings from the project's root with

    make crossings

The target builds the counter's RTL, draws and extracts the core (`make extracted`) and then runs `signoff run -j 2 crossings/hibtherm_crossings.toml`. It goes on to the end when rows fail, because the failures are the record. The report is written to build/signoff/hibtherm_crossings/, with the table in spec/table.md and spec/values.csv and each run's deck and log in spec/BENCH/CORNER/.

The configuration is kept in crossings/ because CI runs every configuration in signoff/. It does not include the locked limits, which would bring their own corners and rows. Its rows carry the project's bounds, and the loop bench runs at the corner's own temperature only. Figures that have no bound at these corners (the DR-1 tap error and ladder current, the supply current and the count) are stretch rows with no limit, so they are printed and gate nothing.

The drawn core (ptat_element, vi_ota, trim_ladder and pmos_mirror) is simulated from its reduced extracted netlists, and vi_startup, comparator, osc_core and level_buffer from their schematics. spec/table.md marks the rows of converter_op, loop, sensor and element "on the schematic" because four of their cells are schematics.

## Results

The figures below come from one run of `make crossings` with the files of revision 5466369, started on Tue Dec 22 23:08:09 UTC 2026. It took 22 min 27 s of wall time and 43 min 12 s of CPU with two jobs, including the layout build and extraction, and ended with SIGNOFF FAIL. A value in parentheses was printed by the bench in a run that the sign-off voided.

| Figure | Limit | ss_hot_low | ff_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| converter_op.headroom_min_mv | at least 0 | 83.9 | 171.8 | 7.4 | 63.9 | 9.7 |
| converter_op.tap_error_max_mv | none | 0.71 | 0.53 | 1.39 | 0.22 | 2.01 |
| converter_op.ladder_error_max_pct | none | 0.83 | 0.96 | 1.68 | 0.40 | 2.46 |
| loop.pm_deg | at least 55 | 106.5 | 95.5 | 97.8 | no value | 103.2 |
| loop.sign_changes | exactly 1 | 1 | 1 | 1 | no value | 1 |
| loop.uic_error_pct | at most 1 | 0.0001 | 0.00002 | 0.0009 | no value | 0.0002 |
| sensor.count_error | at most 1 | -0.26 | 0.21 | -0.05 | -0.06 | -0.69 |
| sensor.idda_ua | none | 14.57 | 12.86 | 19.23 | 10.91 | 16.21 |
| sensor.count | none | 8704 | 8192 | 12672 | 8448 | 8320 |
| element.pm_deg | at least 55 | (88.4) | (86.7) | (86.8) | (88.5) | (87.0) |
| ladder_dc.ratio_error_pct | at most 0.15 | 0.131 | 0.105 | 0.049 | 0.146 | **0.234** |
| ota_dc.gain_db | at least 50 | 58.4 | 63.9 | 54.1 | 64.1 | 56.2 |
| mirror_dc.worst_error_pct | at most 0.5 | 0.036 | 0.032 | 0.055 | 0.055 | 0.038 |
| element_dc.vsense_ut | 2.55 to 2.78 | **2.547** | **2.800** | **2.495** | 2.735 | 2.595 |

Every bench ran at every crossing. The loop bench at ss_bcs and the element bench at all five crossings gave the sign-off no figure, for the reasons under Failures. mirror_headroom, conversion, dc_gain and copy_error are met everywhere. The mirror's headroom is thin at ff and 110 C, where the main mirror devices keep 189 to 193 mV of source-drain voltage at code 63 against the 182 mV needed. The DR-1 figures exceed the 1 mV and 1 % that the typical check allows at ff_hot_low and ff_wcs, the same two crossings where ota_dc prints its largest input offset (1.02 and 1.21 mV).

The logs also hold the kit's rppd warning that a terminal voltage is greater than vmax. It is printed while ngspice searches for an operating point, and the sign-off does not count it.

## Failures

Each cause below is read from the run's own log (spec/BENCH/CORNER/run.log) and from the sign-off's report.json.

### Tap ratio at ff_wcs

The ladder's tap ratio at code 0 is 0.234 % above its design value at ff_wcs, against a limit of 0.15 %. Code 0 is the worst code at every crossing. The deviation at code 0 is negative at -40 C (-0.105 % at ff_cold_high, -0.146 % at ss_bcs) and positive at 110 C (+0.049 % at ff_hot_low, +0.131 % at ss_hot_low, +0.234 % at ff_wcs), and it is largest with the wcs resistors. ss_bcs passes by 0.004 %. ladder_dc prints only the three ratios, so its log does not show which part of the ladder moves.

### Element vsense at the hot and low-supply crossings

vsense/UT reads 2.495 at ff_hot_low and 2.547 at ss_hot_low, below 2.55, and 2.800 at ff_cold_high, above 2.78. It is higher at the cold crossings (2.735 and 2.800) than at the hot ones (2.495 to 2.595). element_dc feeds ielem from VDDA through 2.8 MOhm, so the element current follows the supply. At ff and 110 C the bench gives 0.224 uA and 82.4 mV at 1.08 V (ff_hot_low) and 0.290 uA and 85.7 mV at 1.32 V (ff_wcs), about 13 mV for each e-fold of current. signoff/ptat_element.toml judges this window at tt, slow_cold and fast_hot only, where the supply and the temperature move together.

### Loop at ss_bcs

The loop bench gave no figure at ss_bcs. Its open-loop DC sweep of pg at code 63 found no operating point at vpg = 0. Gmin stepping, source stepping and the transient fallback all failed ("Transient op failed, timestep too small", "trouble with node en"), and ngspice aborted the sweep. The sign-off voided the run on those errors, so phase_margin, one_state and uic_settling have no value there. Every other case at ss_bcs finished. The phase margin was 100.9 deg at code 0 and 102.6 deg at code 63, code 0 had one sign change, and the uic error was at most 0.0016 %. The operating point and both ac analyses at code 63 needed the transient fallback and finished.

Note that the bench itself printed `sign_changes = 0` for this run. The aborted sweep left an empty plot, and the sweep length read at code 0 was still set, so the failed case was counted. Only ngspice's errors kept that figure out of the table.

### Element follower loop at every crossing

The element bench ran to its end at all five crossings and printed pm_deg of 86.7 to 88.5 deg, but the sign-off voided every run. The bench reads M2's source current as `@n.xelement.xm2.nsg13_lv_nmos[ise]`, and the extracted ptat_element has its devices renumbered (X1, X2, X7 and X8), so that vector does not exist. Each log holds `Error: RHS "-@n.xelement.xm2.nsg13_lv_nmos[ise]" invalid` three times, and follower_margin has no value. The same deck runs on the same extracted element in signoff/hibtherm.toml.

## Mended after the run

Two benches were mended, and neither change touches a circuit. benches/element.sp no longer probes M2's terminal current, which the extracted element does not have, and prints the OTA's gate current onto vsense against the element current instead (`inn_share_pct`). benches/loop.sp now counts a pg sweep only when it reached VDDA, so an aborted sweep gives no `sign_changes`. The crossings were not run again after these changes.

The three misses stay open in signoff/pending under keys of their own:

- The tap ratio at ff_wcs moves with temperature because the unit and base segments have different shares of head resistance, whose temperature coefficient (-950 ppm/K) differs from the body's. The change is nearly linear in temperature, so the trim takes most of it out, but the ladder's own row misses its bound there.
- The element_dc window is a bench limit, not an element fault. The bench's 2.8 MOhm feed makes the element current follow VDDA, and the window was set for the three sign-off corners, where supply and temperature move together.
- The loop bench's open-loop sweep at ss_bcs, code 63, found no operating point at pg = 0.

## Run time

Each bench runs as one ngspice process on one thread. The loop bench is the longest, at 249 to 290 s a crossing and 607 s at ss_bcs, where several of its operating points need the transient fallback. The sensor bench takes 105 to 149 s of transient CPU, the element bench 13 to 18 s (116 s at ss_bcs), converter_op 7 to 23 s, and ladder_dc, ota_dc, mirror_dc and element_dc 2 s or less. These are the wall times of each run on a shared machine, except the sensor's, which ngspice reports.
