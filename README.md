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

This is the first circuit, in transistors on the schematic with estimated wire loads. It converts at every corner, and it meets the conversion and supply-current rows at typical. The element runs in moderate inversion, so the count rises far less than in proportion to T, and that sets most of what is still open. Every figure that is not met, and every part not built yet, is listed with its reason in `signoff/pending`, which CI prints. `doc/design_notes.md` keeps each failure found so far, and `doc/design_review.rst` the review findings with the bench or test that covers each.

| Block | Drawn | DRC errors | LVS | Rows met |
|---|---|---|---|---|
| ptat_element, vi_ota, trim_ladder, pmos_mirror | no | not run, no layout | not run, no layout | conversion_typical, conversion, supply_current (whole circuit) |
| vi_startup, comparator, osc_core, level_buffer | no | not run, no layout | not run, no layout | as above |
| hibtherm_counter (SystemVerilog) | not through the flow yet | not run | not run | conversion, through d_cosim |

## Results

Every figure below comes from the schematic. The rows come from `signoff run signoff/hibtherm.toml` in CI on this revision, and the loop, startup, element and converter_op figures from `signoff sim signoff/hibtherm.toml BENCH --corner CORNER` on the same circuit.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| conversion_typical, count at 27 C, mid codes | 6554 to 9830 | 8192 | not judged | not judged | sensor |
| conversion, counter minus f × window | at most 1 count | -0.81 | 0.05 | 0.72 | sensor |
| supply_current | below 15 uA | 13.57 uA | not judged | not judged | sensor |
| residual after trim | 2.5 C | 2.43 C (code 3) | trim refuses code 0 | 2.39 C (code 17) | trim |
| supply_shift at 27 C | 2.0 C | 1.95 C | no figure | 0.74 C | trim |
| resolution | 0.1 C | 0.041 C | no figure | 0.041 C | trim |
| residual_mismatch, 20 samples | 3.0 C | 11 samples trimmed, worst 2.25 C, and 9 refuse code 0 | not judged | not judged | trim_mc |
| phase_margin at 27 and 110 C | 55 deg | 92.1 and 94.9 | 91.7 and 95.4 | 85.9 and 89.4 | loop |
| phase_margin at -40 C | 55 deg | no crossover at code 63 | second state at code 0 | no crossover at code 63 | loop |
| startup at -40 and 110 C | 20 us | oscillates, 4.16 us | 10.53 us, 7.07 us | oscillates, 2.38 us | startup |
| count_convergence (own row) | 1 count | 0.074 | not judged | not judged | convergence |

The sensor bench also prints `reading_c`, the temperature that its count reads with trim_offset at zero (293.3 C at tt from 8192 counts, because no offset is applied before trim).

The DR-1 operating-point check at code 32 (converter_op bench) gives a tap-to-vsense difference of 0.56 mV at tt, 0.21 mV at slow_cold and 1.51 mV at fast_hot, and a ladder current 0.54 %, 0.25 % and 1.26 % above vsense/R_tap. The fast_hot values miss the check's 1 mV and 1 % because of an offset in the OTA's first stage. The DR-5 current balance of the element at -40 C (element bench) is 8.7e-5 %, 3.1e-5 % and 2.5e-4 % of the element current at tt, slow_cold and fast_hot, which is the OTA's gate current onto vsense (0.75, 0.24 and 2.3 pA).

## Run time

One conversion transient, started from the operating point and counting 20 periods at a 10 ns maximum step with trtol=1, takes 24.7 s of CPU at tt, 27 C and code 32 (convergence bench), and at most 30.5 s in the trim bench at tt and 33.3 s at fast_hot, which prints its longest as `conversion_cpu_s`. The trim bench takes about 10.5 min of CPU at each of those corners, the longest bench of the set. The 126 switches of the ladder's tap tree take about two thirds of that time. The sensor bench takes 90 s of CPU at tt for its 40 us transient with the counter.

One whole run of `.ci/run` in a fresh clone with an empty HOME took 17 min 34 s of wall time and 110 min of CPU (6625 s user) on 8 cores, most of it in the trim and trim_mc benches. On a 2-core machine expect about 55 min.

## Set-up

The machine must have the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the kit's OSDI models, Icarus Verilog and the `signoff` command. `signoff` is the project's sign-off tool and is needed for every bench. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

Run the main job, the whole-circuit sensor bench at typical, which prints the count and the temperature that it reads:

    make rtl && signoff sim signoff/hibtherm.toml sensor --corner tt

Run the tests (pytest, then the sign-off of every configuration in `signoff/`):

    make test

CI runs `bash .ci/run`, which installs what it uses and then runs `make test`.

## Trim

The tester converts at slope codes 8 and 56 at 30 and 90 C and 1.2 V, and `hibtherm-trim COUNTS.csv` (or `python3 -m hibtherm.trim COUNTS.csv`) prints the slope and offset codes. The file has the header `temp_c,code,count`. A missing count, counts that fall with temperature, a code outside 0 to 63 or a chosen code of 0 or 63 give an error, a non-zero exit and no output file.
