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

The figures below come from one run of `make crossings` with the files of revision 2dd059a, started on Wed Dec 23 08:31:14 UTC 2026. It took 12 min 22 s of wall time and 24 min 16 s of CPU with two jobs, including the layout build and extraction, and ended with SIGNOFF FAIL. The sensor bench failed at ss_bcs in that run, so its row had no value anywhere. Its figures come from the same bench after the mend under Failures, run alone at the five crossings with `signoff sim crossings/hibtherm_crossings.toml sensor` on revision a608724.

| Figure | Limit | ss_hot_low | ff_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| converter_op.headroom_min_mv | at least 0 | 83.5 | 171.5 | 6.4 | 64.1 | 8.8 |
| converter_op.tap_error_max_mv | none | 0.71 | 0.53 | 1.40 | 0.22 | 2.03 |
| converter_op.ladder_error_max_pct | none | 0.85 | 0.98 | 1.79 | 0.40 | 2.59 |
| loop.pm_deg | at least 55 | 106.4 | 95.3 | 98.0 | 100.2 | 103.5 |
| loop.sign_changes | exactly 1 | 1 | 1 | 1 | 1 | 1 |
| uic.uic_error_pct | at most 1 | 0.040 | 0.0002 | 0.002 | 0.0009 | 0.023 |
| sensor.count_error | at most 1 | -0.14 | 0.87 | 0.54 | -0.32 | 0.56 |
| sensor.idda_ua | none | 14.13 | 12.28 | 18.50 | 10.52 | 15.83 |
| sensor.count | none | 8576 | 8064 | 12288 | 8320 | 8192 |
| element.pm_deg | at least 55 | 87.6 | 86.3 | 86.0 | 87.8 | 86.4 |
| ladder_dc.ratio_error_pct | at most 0.15 | 0.003 | 0.044 | 0.060 | 0.003 | 0.106 |
| ota_dc.gain_db | at least 50 | 58.4 | 63.9 | 54.1 | 64.1 | 56.2 |
| mirror_dc.worst_error_pct | at most 0.5 | 0.036 | 0.032 | 0.055 | 0.055 | 0.038 |
| element_dc.vsense_ut | 2.55 to 2.78 | **2.547** | **2.800** | **2.495** | 2.735 | 2.595 |

Every row but vsense_ratio is met at every crossing. The mirror's headroom is thin at ff and 110 C, 6.4 and 8.8 mV above the 4 UT plus 50 mV that each device needs. The DR-1 figures exceed the 1 mV and 1 % that the typical check allows at ff_hot_low and ff_wcs, the same two crossings where ota_dc prints its largest input offset.

The logs also hold the kit's rppd warning that a terminal voltage is greater than vmax. It is printed while ngspice searches for an operating point, and the sign-off does not count it.

## Failures

Each cause below is read from the run's own log (spec/BENCH/CORNER/run.log) and from the sign-off's report.json.

### Element vsense at the hot and low-supply crossings

vsense/UT reads 2.495 at ff_hot_low and 2.547 at ss_hot_low, below 2.55, and 2.800 at ff_cold_high, above 2.78, as in the first run. element_dc feeds ielem from VDDA through 2.8 MOhm, so the element current follows the supply, and vsense rises about 13 mV for each e-fold of current at ff and 110 C. signoff/ptat_element.toml judges this window at tt, slow_cold and fast_hot only, where the supply and the temperature move together. A feed that follows absolute temperature, as the mirror's does, read 2.544 to 2.797 and missed the window at slow_cold and fast_hot as well, because vsense has an intercept at 0 K and a current gain of its own. Element units of 2.5 to 7 um width, in place of 3.5 um, moved the whole range up or down but left a spread of 0.28 to 0.33 UT over the crossings, wider than the 0.23 UT window (doc/design_notes.md). The case stays open in signoff/pending.

### Sensor at ss_bcs

The sensor bench's operating point at ss_bcs failed in gmin stepping, source stepping and the transient fallback ("Transient op failed, timestep too small"). The sensor deck now gives every node 1 TOhm to ground, as the conversion deck of the trim bench does, and the bench then converted at every crossing (table above).

## The first run

The first run, with the files of revision 5466369, took 22 min 27 s of wall time and 43 min 12 s of CPU and found four failures. The ladder's tap ratio at code 0 was 0.234 % off at ff_wcs, because its base and unit segments had different shares of head resistance, whose temperature coefficient (-950 ppm/K) differs from the body's. The base segments now have the unit length and a narrower width. The loop bench's open-loop sweep at ss_bcs, code 63, found no operating point at its first point, pg = 0, and it now sweeps from VDDA down. The element bench probed M2's terminal current, which the extracted element does not have, and it now prints the OTA's gate current onto vsense instead. The vsense window failed as above. doc/design_notes.md gives each of these with its figures.

## Run time

Each bench runs as one ngspice process on one thread. These are the wall times of each run on a machine shared with other work. The uic bench is the longest, at 109 to 146 s a crossing. The sensor bench takes 91 to 123 s (55 s at ss_bcs, where it stopped at its operating point), the loop bench 25 to 52 s, the element bench 15 to 24 s, converter_op 8 to 17 s, and ladder_dc, ota_dc, mirror_dc and element_dc 2 s or less.
