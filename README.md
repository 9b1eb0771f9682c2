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

The whole sensor is built in transistors, and its core (ptat_element, vi_ota, trim_ladder and pmos_mirror) is drawn from the kit's device cells and simulated from its extracted netlists. Every figure that is not met, and every part not built yet, is listed with its reason in `signoff/pending`, which CI prints. `doc/design_notes.md` keeps each failure found so far with its cause and fix, `doc/design_review.rst` the review findings with the bench or test that covers each, and `doc/crossings.md` the run at the corner crossings.

| Block | Drawn | DRC errors | LVS | Rows met |
|---|---|---|---|---|
| ptat_element | yes, `layout/ptat_element.py` | 0 | match | vsense_ratio (own configuration) at every corner |
| vi_ota | yes, `layout/vi_ota.py` | 0 | match | dc_gain (own configuration) at every corner |
| trim_ladder | yes, `layout/trim_ladder.py` | 0 | match | tap_ratio (own configuration) at every corner |
| pmos_mirror | yes, `layout/pmos_mirror.py` | 0 | match | copy_error (own configuration) at every corner |
| vi_startup, comparator, osc_core, level_buffer | no, simulated from the schematic with estimated wire loads | not run | not run | judged by the whole-circuit rows below |
| hibtherm_counter (SystemVerilog) | not through the flow yet | not run | not run | conversion, through d_cosim |

The drawn blocks' DRC, LVS and rows come from `signoff run signoff/CELL.toml` in CI. The layout views are in doc/layout_*.png.

## Results

The whole-circuit rows are judged on the extracted core (ptat_element, vi_ota, trim_ladder and pmos_mirror) with the other blocks on the schematic, which the sign-off's table calls "on the schematic" for that reason. The figures come from CI's `signoff run signoff/hibtherm.toml` in a fresh clone (`.ci/run`), the trim rows and the slow_cold loop figure from the run of revision 47dafdb and the others from the run of revision e067fd8, whose circuits are the same.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| conversion_typical, count at 27 C, mid codes | 6554 to 9830 | 8192 | not judged | not judged | sensor |
| conversion, counter minus f × window | at most 1 count | -0.61 | -0.05 | -0.91 | sensor |
| supply_current | below 15 uA | 13.12 uA | not judged | not judged | sensor |
| residual after trim | 2.5 C | 0.94 C (code 24) | 1.43 C (code 9) | 1.10 C (code 44) | trim |
| supply_shift at 27 C | 2.0 C | 1.46 C | 2.33 C, open | 0.59 C | trim |
| resolution | 0.1 C | 0.040 C | 0.040 C | 0.040 C | trim |
| residual_mismatch, 20 samples | 3.0 C | 0.15 to 0.93 C, codes 20 to 28 | not judged | not judged | trim_mc |
| phase_margin at -40, 27 and 110 C | 55 deg | 100.4 to 101.6 | 105.9 to 106.3 | 95.1 to 97.0 | loop |
| startup at -40 and 110 C | 20 us | 8.17 and 7.78 us | no figure at -40 C, open; 14.4 us at 110 C | 3.31 and 4.66 us | startup |

The project's own rows hold the review's checks:

| Row | Bound | Figures |
|---|---|---|
| count_convergence, count shift from reltol 1e-4 to 1e-5 | 1 count | 0.09 at tt |
| operating_point and ladder_current (DR-1) at tt | 1 mV, 1 % | 0.57 mV, 0.84 % (1.75 mV and 2.19 % at fast_hot, printed) |
| mirror_headroom, least Vsd above 4 UT + 50 mV | 0 mV | 143, 68 and 16 mV at tt, slow_cold and fast_hot |
| one_state, sign changes of v(tap) - v(vsense) | exactly 1 | 1 wherever the loop bench ran |
| uic_settling, ladder current after a uic start | 1 % | below 0.001 % |
| follower_margin, the element's follower loop | 55 deg | 87.0, 88.3 and 85.8 deg |
| element_current after start-up | 100 nA | at least 144 nA where the start-up settles |
| trim_code and trim_code_mismatch | 4 to 59 | 24, 9 and 44; 20 to 28 under mismatch |
| trim_prediction, measured minus predicted count | 1 count | at most 0.44 |

The element bench reads vsense at 27 C as 68.3, 69.5 and 66.8 mV and its current gain at code 0 and 110 C as 0.162, 0.154 and 0.171 at tt, slow_cold and fast_hot. The OTA's gate current onto vsense is below 0.001 % of the element current at -40 C.

KAPPA is 1.61e-4 per kelvin, from `signoff sim signoff/hibtherm.toml sweep --corner tt` on the extracted core with the current level buffer (23.09 counts/K at code 32, fit error 0.066 C). The element's own curvature cancels about half of the rppd's 3.4e-4 per kelvin.

## Run time

One conversion transient, started from the operating point and counting 20 periods at a 10 ns maximum step with trtol=1, takes 28 s of CPU at tt, 27 C and code 32 on the reduced extracted core (scratch run of the trim bench's conversion), against the plan's 20 s. More than half of it goes to the ladder's tap tree. In CI, with eight jobs, the trim bench printed 29 to 34 s as its longest conversion at each corner (revision 47dafdb). The loop bench at slow_cold and -40 C is the longest single run, because every point of its open-loop sweep needs ngspice's transient fallback there.

`.ci/run` on revision 47dafdb in a fresh clone with an empty HOME ended in SIGNOFF OPEN for hibtherm and SIGNOFF PASS for the four drawn blocks, in 28 min 17 s of wall time and 194 min of CPU (user) on 8 cores. Most of the CPU is trim_mc (about 120 min) and trim (about 45 min). That is above the 150 CPU-min budget, so on a 2-core machine expect about 100 min.

## Set-up

The machine must have the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the kit's OSDI models, Icarus Verilog, KLayout, Magic, Netgen and the `signoff` command. `signoff` is the project's sign-off tool and is needed for every bench. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

Run the main job, the whole-circuit sensor bench at typical, which prints the count and the temperature that it reads:

    make rtl && signoff sim signoff/hibtherm.toml sensor --corner tt

Run the tests (the layout build and extraction, pytest, then the sign-off of every configuration in `signoff/`):

    make test

Run the short benches at the corner crossings, outside CI (about 45 CPU-min):

    make crossings

CI runs `bash .ci/run`, which installs what it uses and then runs `make test`.

## Trim

The tester converts at slope codes 8, 32 and 56 at 30 and 90 C and 1.2 V, and `hibtherm-trim COUNTS.csv` (or `python3 -m hibtherm.trim COUNTS.csv`) prints the slope and offset codes. The file has the header `temp_c,code,count`. A missing count, counts that fall with temperature, a code outside 0 to 63 or a chosen code of 0 or 63 give an error, a non-zero exit and no output file.
