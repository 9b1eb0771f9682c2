# hibtherm

hibtherm is a junction-temperature sensor hard macro for IHP SG13G2, placed beside the laser driver and heater loops of an optical transceiver chip. It reads junction temperature from -40 to 110 C on a 1.08 to 1.32 V core supply, and a two-point trim on the tester (30 and 90 C) sets its slope and offset so that no per-part table is needed.

A self-cascode MOS PTAT element makes vsense. A two-stage OTA forces vsense across a tap of an rppd ladder, whose tap is chosen by the slope code. A cascoded PMOS mirror copies the ladder current into the element, the OTA bias, the comparator and a relaxation oscillator near 2 MHz, and the SystemVerilog counter counts the oscillator over 4096 cycles of a 1 MHz reference, starting from the offset code.

```
 VDDA ──┬─────────────── pmos_mirror (pg, pc) ─────────────────┐
        │ ielem        iloop         iosc        icmp   iota   │
        ▼              ▼             ▼           ▼      ▼      │
  ptat_element ─ vsense ─► vi_ota(−)  relax_osc ──► osc_out ──► hibtherm_counter ──► count[15:0], done, error
  trim_ladder ── tap ────► vi_ota(+)  (comparator, osc_core, level_buffer)   ▲
  vi_startup ─── pg                                          clk_ref 1 MHz ──┘
```

## First run

On a fresh clone, this one command builds the counter and the extracted core, converts once at 27 C on transistors with the typical part's trim codes, and prints the trimmed reading beside the count:

    make reading

The codes come from `hibtherm/typical_trim.json`, which names the trim bench run that gave them. The sensor bench counts a 32-cycle window, so the line `trimmed_reading_c` reads the oscillator's own frequency over the full 4096-cycle window, and `counter_reading_c` reads the counter's result scaled up, with its step of 128 full-window counts (about 5 C).

## Status

The whole sensor is built in transistors, and every analog leaf is drawn from the kit's device cells and simulated from its extracted netlist. The analog top, hibtherm_analog, joins the eight leaves with straight wires (doc/layout_hibtherm_analog.png, 224.1 x 214.5 um). The counter has a self-checking Icarus bench around the count model and goes through the kit's OpenROAD flow. Every figure that is not met is listed with its reason in `signoff/pending`, which CI prints. `doc/datasheet.md` is the integrator's guide and holds every result, `doc/model.md` describes the count model, `doc/design_notes.md` keeps each failure found so far with its cause and fix, `doc/design_review.rst` the review findings with the bench or test that covers each, and `doc/crossings.md` the run at the corner crossings.

`signoff` is the sign-off tool that the project needs. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

| Block | Drawn | DRC errors | LVS | Rows met |
|---|---|---|---|---|
| ptat_element | yes, `layout/ptat_element.py` | 0 | match | vsense_ratio (own configuration) at every corner |
| vi_ota | yes, `layout/vi_ota.py`, 12/2 um input pair, ABBA loads with dummies | 0 | match | dc_gain (own configuration) at every corner |
| trim_ladder | yes, `layout/trim_ladder.py`, base of unit segments | 0 | match | tap_ratio (own configuration) at every corner |
| pmos_mirror | yes, `layout/pmos_mirror.py` | 0 | match | copy_error (own configuration) at every corner |
| vi_startup | yes, `layout/vi_startup.py` | 0 | match | release_time (own configuration) at every corner |
| comparator | yes, `layout/comparator.py`, common-centroid input pair and matched loads with dummies | 0 | match | trip_delay at 27 C (own configuration) at every corner |
| osc_core | yes, `layout/osc_core.py`, MIM bottom plate on VSSA | 0 | match | reset_discharge (own configuration) at every corner |
| level_buffer | yes, `layout/level_buffer.py` | 0 | match | reset_stretch (own configuration) at every corner |
| hibtherm_analog (top) | yes, `layout/hibtherm_analog.py`, straight wires, vsense and tap between VSSA shields | 0 | match against spice/hibtherm_analog.sp | conversion_typical on the whole extracted macro at tt (own configuration) |
| hibtherm_counter (SystemVerilog) | through the OpenROAD flow, `flow/run.py` (doc/counter_routed.png) | 0 route violations from the detailed router, the kit's KLayout deck not run | not run | conversion through d_cosim, logic_bench and logic_reset (logic bench), logic_setup, logic_hold and logic_routing (flow bench) |

The drawn blocks' DRC, LVS and rows come from `signoff run signoff/CELL.toml` in CI. The layout views are in doc/layout_*.png, at 8 px/um, blocks narrower than 60 um at 24 px/um, the top at 5 px/um, and close views at 40 px/um.

## Results

The table below is `python3 tools/results_table.py build/signoff/hibtherm/spec/values.csv` on the sign-off of `.ci/run` of revision 28609f1 in a fresh clone with an empty HOME. Each cell is the worst figure at that corner over its temperatures and codes, or the range over the mismatch samples. All eight analog leaves are simulated from their extracted layouts, the coupling of the ladder, the start-up and the oscillator's leaves grounded (doc/design_notes.md, "Stalls with the extracted oscillator"). dead_time, count_noise, noise_residual and direct_operating_point are open, with their reasons in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| residual | at most 2.5 C | 0.5054 | 1.35 | 1.191 |
| residual_mismatch | at most 3 C | 0.2751 to 1.043 | not judged | not judged |
| supply_shift | at most 2 C | 0.0395 | 0.9078 | 0.75 |
| supply_current | at most 15 uA | 12.71 | not judged | not judged |
| resolution | at most 0.1 C | 0.0411 | 0.04059 | 0.04231 |
| phase_margin | at least 55 deg | 109.9 | 114.3 | 105.6 |
| startup | at most 20 us | 0.04759 | 0.1345 | 2.739 |
| conversion_typical | 6554 to 9830 counts | 8192 | not judged | not judged |
| conversion | at most 1 counts | 0.314 | 0.4448 | 0.4744 |
| model_agreement | at most 1 % | 0.0069 | 0.0004 | 0.0745 |
| model_mismatch (stretch) | at most 1 C | 1.043 | not judged | not judged |
| logic_bench | at most 0 failures | 0 | not judged | not judged |
| logic_reset | at most 0 outputs | 0 | not judged | not judged |
| logic_setup | at least 0 ns | 197.7 | not judged | not judged |
| logic_hold | at least 0 ns | 0.0893 | not judged | not judged |
| logic_routing | at most 0 violations | 0 | not judged | not judged |
| count_convergence | at most 1 counts | 0.01 | not judged | not judged |
| operating_point | at most 1 mV | 0.1189 | not judged | not judged |
| ladder_current | at most 1 % | 0.1588 | not judged | not judged |
| mirror_headroom | at least 0 mV | 180.8 | 101.8 | 49.9 |
| one_state | 1 to 1 changes | 1 | 1 | 1 |
| direct_operating_point | at most 0 runs | 0 | 4 | 0 |
| uic_settling | at most 1 % | 0.006704 | 0.1224 | 0.001009 |
| follower_margin | at least 55 deg | 88.76 | 88.9 | 88.69 |
| element_current | at least 100 nA | 152.1 | 143.4 | 150.1 |
| recovery | at most 20 us | 0.8956 | 0.9198 | 1.809 |
| trim_code | 4 to 59 code | 23 | 9 | 40 |
| trim_code_mismatch | 4 to 59 code | 22 to 27 | not judged | not judged |
| trim_prediction | at most 1 counts | 0.14 | 0.41 | 0.26 |
| dead_time | at most 2 % | 2.116 | not judged | not judged |
| count_noise | at most 0.1 C | 0.3843 | 0.3982 | 0.3681 |
| noise_residual | at most 2.5 C | 3.473 | 4.58 | 3.59 |

The count noise is an estimate from .noise, not a measured figure. In the same run it is 8.9 counts rms (0.38 C) per conversion at tt from 1 mHz, 85 % of it flicker of the mirror's 6/1 um units and 12 % of the OTA. Mirror units of 6/12 um cut the mirror's part about 47 times, but the start-up could not be made to work with them and the new OTA together, so they wait for a start-up that releases on the OTA's own recovery (doc/design_notes.md).

## Run time

`.ci/run` of revision 28609f1 in a fresh clone with an empty HOME ended in SIGNOFF OPEN for hibtherm (dead_time, count_noise, noise_residual and direct_operating_point open, all four planted faults caught) and SIGNOFF PASS for the eight drawn leaves and the analog top, with 255 tests passed. It took 58 min 5 s of wall time and 251 CPU-min (user, and 1.9 min of system) on 8 cores, over the 30 min and about 200 CPU-min that CI must keep to. The hibtherm sign-off took 33 min (its spec group 1687 s and its faults 271 s), and the analog top's own conversion 22 min of one thread, against 246 s for the same run with rshunt=1e12 on every node (a scratch run of its deck). The run folders' first and last file times give each bench's share of the hibtherm sign-off:

| Bench | Runs | CPU-min |
|---|---|---|
| trim_mc | 20 | 113 |
| trim | 3 | 44 |
| startup | 6 | 16 |
| recovery | 6 | 12 |
| flow | 4 | 10 |
| sensor | 3 | 10 |
| loop | 9 | 7 |
| model | 3 | 5 |
| the other five | 17 | 7 |

One conversion at tt, 27 C and code 32 (13 us, 25 edges) took 30.7 s of transient CPU with all eight leaves extracted and the oscillator's coupling then kept between its nets, against 32.0 s with the oscillator and the start-up on their schematics, run side by side (doc/design_notes.md, "Analog top"). The rise in CI's time comes from the analog top's conversion, the fault builds, and longer startup and recovery runs. trim_mc runs ten conversions for each of its 20 samples. On a 2-core machine expect about two hours.

On a slower 8-core host (AMD EPYC, family 23), `.ci/run` of revision ef7e4ef in a fresh clone with an empty HOME failed after 63 min 40 s of wall time and 377 CPU-min (user, and 2.0 min of system). Each conversion of the trim bench, on all eight extracted leaves, took 48 to 102 s of transient CPU (against 30.7 s in the timing above), so its runs at tt and slow_cold had not finished after the sign-off's 30 min (25 of 26 conversions done; fast_hot finished its 26 just inside) and gave no residual, supply_shift, resolution, trim_code, trim_prediction or noise_residual there. make test stopped at that SIGNOFF FAIL, so the configurations after hibtherm were not run. pytest passed (255 tests), comparator signed off, and the hibtherm faults caught 4 of 4.

## Set-up

The machine must have the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the kit's OSDI models, Icarus Verilog, KLayout, Magic, Netgen and the `signoff` command. `signoff` is the project's sign-off tool and is needed for every bench. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

Run the main job as under "First run" (`make reading`), or the sensor bench at mid codes as CI runs it:

    make rtl extracted && signoff sim signoff/hibtherm.toml sensor --corner tt

Run the tests (the layout build and extraction, pytest, then the sign-off of every configuration in `signoff/`):

    make test

Run the count model at one corner, the counter's logic bench (Icarus) and its OpenROAD flow (about 2 CPU-min):

    signoff sim signoff/hibtherm.toml model --corner tt
    signoff sim signoff/hibtherm.toml logic
    signoff sim signoff/hibtherm.toml flow

The model bench writes parameters.json and model_transfer.csv into its run folder, and `hibtherm-model PARAMETERS.json` (or `python3 -m hibtherm.model`) prints the model's trimmed transfer from such a file. `python3 tools/datasheet_plots.py build/signoff/hibtherm/spec/values.csv` makes the datasheet's plots from a sign-off run (`pip install .[plots]` for matplotlib), and `klayout -zz -r flow/snapshot.py` renews doc/counter_routed.png after `python3 flow/run.py`. `make pictures` renews the layout pictures in doc/.

Run the short benches at the corner crossings, outside CI (about 25 CPU-min):

    make crossings

CI runs `bash .ci/run`, which installs what it uses and then runs `make test`.

## Trim

The tester converts four times at each of the slope codes 8, 32 and 56 at 30 and 90 C and 1.2 V, and `hibtherm-trim COUNTS.csv` (or `python3 -m hibtherm.trim COUNTS.csv`) prints the slope and offset codes. The file has the header `temp_c,code,count`, and repeated counts at one temperature and code are averaged. A missing count, counts that fall with temperature, a code outside 0 to 63 or a chosen code of 0 or 63 give an error, a non-zero exit and no output file.
