# hibtherm

hibtherm is a junction-temperature sensor hard macro for IHP SG13G2, placed beside the laser driver and heater loops of an optical transceiver chip. It reads junction temperature from -40 to 110 C on a 1.08 to 1.32 V core supply, and a two-point trim on the tester (30 and 90 C) sets its slope and offset so that no per-part table is needed.

A self-cascode MOS PTAT element makes vsense. A two-stage OTA forces vsense across a tap of an rppd ladder, whose tap is chosen by the slope code. A cascoded PMOS mirror copies the ladder current into the element, the OTA bias, the comparator and a relaxation oscillator near 2 MHz, and the SystemVerilog counter counts the oscillator over 4096 cycles of a 1 MHz reference, starting from the offset code.

```
 VDDA ──┬─────────────── pmos_mirror (pg, pc) ─────────────────┐
        │ ielem        iloop         iosc        icmp   iota   │
        ▼              ▼             ▼           ▼      ▼      │
  ptat_element ─ vsense ─► vi_ota(−)  relax_osc ──► osc_out ──► hibtherm_counter ──► count[15:0], done
  trim_ladder ── tap ────► vi_ota(+)  (comparator, osc_core, level_buffer)   ▲
  vi_startup ─── pg                                          clk_ref 1 MHz ──┘
```

## Status

The whole sensor is built in transistors, and its core (ptat_element, vi_ota, trim_ladder and pmos_mirror) is drawn from the kit's device cells and simulated from its extracted netlists. The counter has a self-checking Icarus bench around the count model and goes through the kit's OpenROAD flow. Every figure that is not met is listed with its reason in `signoff/pending`, which CI prints. `doc/datasheet.md` is the integrator's guide, `doc/model.md` describes the count model, `doc/design_notes.md` keeps each failure found so far with its cause and fix, `doc/design_review.rst` the review findings with the bench or test that covers each, and `doc/crossings.md` the run at the corner crossings.

| Block | Drawn | DRC errors | LVS | Rows met |
|---|---|---|---|---|
| ptat_element | yes, `layout/ptat_element.py` | 0 | match | vsense_ratio (own configuration) at every corner |
| vi_ota | yes, `layout/vi_ota.py` | 0 | match | dc_gain (own configuration) at every corner |
| trim_ladder | yes, `layout/trim_ladder.py` | 0 | match | tap_ratio (own configuration) at every corner |
| pmos_mirror | yes, `layout/pmos_mirror.py` | 0 | match | copy_error (own configuration) at every corner |
| vi_startup, comparator, osc_core, level_buffer | no, simulated from the schematic with estimated wire loads | not run | not run | judged by the whole-circuit rows below |
| hibtherm_counter (SystemVerilog) | through the OpenROAD flow, `flow/run.py` (doc/counter_routed.png) | 0 route violations from the detailed router, the kit's KLayout deck not run | not run | conversion through d_cosim, logic_bench and logic_reset (logic bench), logic_setup 197.73 ns, logic_hold 0.093 ns and logic_routing 0 (flow bench) |

The drawn blocks' DRC, LVS and rows come from `signoff run signoff/CELL.toml` in CI. The layout views are in doc/layout_*.png.

## Results

The whole-circuit rows are judged on the extracted core (ptat_element, vi_ota, trim_ladder and pmos_mirror) with the other blocks on the schematic, which the sign-off's table calls "on the schematic" for that reason. Every figure here comes from CI's `signoff run signoff/hibtherm.toml` in a fresh clone (`.ci/run`) of revision f9a37ae, which ended in SIGNOFF OPEN with only dead_time open.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| conversion_typical, count at 27 C, mid codes | 6554 to 9830 | 8192 | not judged | not judged | sensor |
| conversion, counter minus f × window | at most 1 count | -0.37 | 0.09 | 0.60 | sensor |
| supply_current | below 15 uA | 12.89 uA | not judged | not judged | sensor |
| residual after trim | 2.5 C | 0.54 C (code 25) | 1.55 C (code 11) | 1.08 C (code 44) | trim |
| supply_shift at 27 C | 2.0 C | 0.59 C | 1.47 C | 0.28 C | trim |
| resolution | 0.1 C | 0.040 C | 0.041 C | 0.040 C | trim |
| residual_mismatch, 20 samples | 3.0 C | 0.16 to 1.20 C, codes 21 to 30 | not judged | not judged | trim_mc |
| phase_margin at -40, 27 and 110 C | 55 deg | 100.5 to 101.8 | 106.1 to 106.4 | 95.3 to 97.2 | loop |
| startup at -40 and 110 C | 20 us | 0.023 and 0.035 us | 0.128 and 0.054 us | 0.015 and 0.024 us | startup |
| model_agreement, model count at 27 C against its own conversion | 1 % | 0.007 % | 0.013 % | 0.061 % | model |
| model_mismatch (stretch), from the model | 1.0 C | 0.55 C | not judged | not judged | model |
| logic_bench and logic_reset | 0 failures, 0 unknown outputs | 0 and 0 | not judged | not judged | logic |
| logic_setup, logic_hold, logic_routing | 0 ns, 0 ns, 0 violations | 197.73 ns, 0.093 ns, 0 | not judged | not judged | flow |

The project's own rows hold the review's checks:

| Row | Bound | Figures |
|---|---|---|
| count_convergence, count shift from reltol 1e-4 to 1e-5 | 1 count | 0.09 at tt |
| operating_point and ladder_current (DR-1) at tt | 1 mV, 1 % | 0.57 mV, 0.84 % |
| mirror_headroom, least Vsd less the device's own Vdsat | 0 mV | 79.6, 54.2 and 112.4 mV at tt, slow_cold and fast_hot |
| one_state, sign changes of v(tap) - v(vsense) | exactly 1 | 1 at every corner and temperature |
| uic_settling, ladder current 7 to 10 us after a uic start | 1 % | at most 0.040 % (uic bench) |
| follower_margin, the element's follower loop | 55 deg | 87.0, 88.3 and 85.8 deg |
| element_current after start-up | 100 nA | at least 142.6 nA |
| trim_code and trim_code_mismatch | 4 to 59 | 25, 11 and 44; 21 to 30 under mismatch |
| trim_prediction, measured minus predicted count | 1 count | at most 0.61 |
| dead_time, share of the period at 27 C (model bench) | 2 % | 2.44 % at tt, open (2.49 and 2.69 % at slow_cold and fast_hot, printed) |

The model's Monte Carlo (1000 seeded draws at tt) reads a worst trimmed error of 0.55 C with a standard deviation of 0.11 C, against 0.26 C over the 20 transistor samples, so the model's mismatch spread is less than half as wide as that of the transistors. Its count noise estimate, from .noise of the element, the OTA and the mirror referred to the 4096-cycle window, is 9.3 counts rms (0.39 C) at tt, and is an estimate, not a measured figure.

The element bench reads vsense at 27 C as 68.3, 69.5 and 66.8 mV and its current gain at code 0 and 110 C as 0.162, 0.154 and 0.171 at tt, slow_cold and fast_hot (revision f9a37ae). The OTA's gate current onto vsense is below 0.001 % of the element current at -40 C.

KAPPA is 1.40e-4 per kelvin, from `signoff sim signoff/hibtherm.toml sweep --corner tt` on the extracted core with ladder segments of one length (23.26 counts/K at code 32, fit error 0.066 C). The element's own curvature cancels more than half of the rppd's 3.4e-4 per kelvin. The ladder's base segments had been longer than its unit segments, and with them the same sweep read 1.61e-4.

The recovery row (at most 20 us, at -40 and 110 C) is the project's own and has no CI figure yet. With en tied high and VDDA dipping from its corner supply to 0.5 V for 10 us with 2 us edges, the ladder current is back at 90 % of its settled value 0.79 and 0.33 us after VDDA's return at tt, 0.77 and 0.58 us at slow_cold and 0.55 and 0 us at fast_hot, at -40 and 110 C (`signoff sim signoff/hibtherm.toml recovery`, extracted core with the start-up and oscillator on the schematic).

## Run time

One conversion transient, started from the operating point and counting 20 periods at a 10 ns maximum step with trtol=1, takes 22 s of CPU at tt, 27 C and code 32 on the reduced extracted core when it runs alone (scratch run of the trim bench's conversion deck), against the plan's 20 s. More than half of it goes to the ladder's tap tree. In CI, with eight jobs at once, the trim bench printed 28 to 36 s as its longest conversion at each corner and trim_mc 26.5 to 39 s (revision f9a37ae).

`.ci/run` on revision f9a37ae in a fresh clone with an empty HOME ended in SIGNOFF OPEN for hibtherm (dead_time open) and SIGNOFF PASS for the four drawn blocks, in 25 min 1 s of wall time and 159 min of CPU (user, and 0.5 min of system) on 8 cores. That is within the aim of 30 min and about 9 CPU-min above the budget of about 150 CPU-min. The next revision, 2335249, holds the element bench's oscillator in reset and changes only documents besides. Its `.ci/run` gave the same figures (the follower margins differ in the seventh digit) and the same verdicts in 21 min 48 s of wall time and 156 min of CPU (user), still about 6 CPU-min above the budget. The longest benches are the trim bench at each corner (11 to 12 min of wall time each, one thread) and trim_mc (20 samples of 4.3 to 5.6 min each, 88 min in all). The startup bench takes 104 to 126 s a run, the sensor bench 76 to 138 s, the model bench 55 to 69 s a corner and the flow about 2 CPU-min. The sweep bench is not run by CI, because no row uses it. On a 2-core machine expect about 80 min.

## Set-up

The machine must have the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the kit's OSDI models, Icarus Verilog, KLayout, Magic, Netgen and the `signoff` command. `signoff` is the project's sign-off tool and is needed for every bench. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

Run the main job, the whole-circuit sensor bench at typical, which prints the count and the temperature that it reads:

    make rtl && signoff sim signoff/hibtherm.toml sensor --corner tt

Run the tests (the layout build and extraction, pytest, then the sign-off of every configuration in `signoff/`):

    make test

Run the count model at one corner, the counter's logic bench (Icarus) and its OpenROAD flow (about 2 CPU-min):

    signoff sim signoff/hibtherm.toml model --corner tt
    signoff sim signoff/hibtherm.toml logic
    signoff sim signoff/hibtherm.toml flow

The model bench writes parameters.json and model_transfer.csv into its run folder, and `hibtherm-model PARAMETERS.json` (or `python3 -m hibtherm.model`) prints the model's trimmed transfer from such a file. `python3 tools/datasheet_plots.py build/signoff/hibtherm/spec/values.csv` makes the datasheet's plots from a sign-off run (`pip install .[plots]` for matplotlib), and `klayout -zz -r flow/snapshot.py` renews doc/counter_routed.png after `python3 flow/run.py`.

Run the short benches at the corner crossings, outside CI (about 25 CPU-min):

    make crossings

CI runs `bash .ci/run`, which installs what it uses and then runs `make test`.

## Trim

The tester converts at slope codes 8, 32 and 56 at 30 and 90 C and 1.2 V, and `hibtherm-trim COUNTS.csv` (or `python3 -m hibtherm.trim COUNTS.csv`) prints the slope and offset codes. The file has the header `temp_c,code,count`. A missing count, counts that fall with temperature, a code outside 0 to 63 or a chosen code of 0 or 63 give an error, a non-zero exit and no output file.
