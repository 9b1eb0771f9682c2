# hibtherm

hibtherm is a junction-temperature sensor hard macro for IHP SG13G2, placed beside the laser driver and heater loops of an optical transceiver chip. It reads junction temperature from -40 to 110 C on a 1.08 to 1.32 V core supply, and a two-point trim on the tester (30 and 90 C) sets its slope and offset so that no per-part table is needed.

A self-cascode MOS PTAT element gives about 68 mV at 27 C. A two-stage OTA forces that voltage across a tap of an rppd ladder, whose tap is chosen by the slope code. A cascoded PMOS mirror copies the ladder current into a relaxation oscillator near 2 MHz, and the SystemVerilog counter counts the oscillator over 4096 cycles of a 1 MHz reference, starting from the offset code.

```
 VDDA ──┬─────────────── pmos_mirror (pg, pc) ─────────────────┐
        │ ielem        iloop         iosc        icmp   iota   │
        ▼              ▼             ▼           ▼      ▼      │
  ptat_element ─ vsense ─► vi_ota(−)  relax_osc ──► osc_out ──► hibtherm_counter ──► count[15:0], done
  trim_ladder ── tap ────► vi_ota(+)  (comparator, osc_core, level_buffer)   ▲
  vi_startup ─── pg                                          clk_ref 1 MHz ──┘
```

## Status and results

The macro is being built. Every figure of the specification that is not met yet, and every part not built yet, is listed with its reason in `signoff/pending`, which CI prints. No result is claimed here until a run of the sign-off has measured it.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Count at 27 C, mid codes | 6554 to 9830 | not measured yet | `signoff run signoff/hibtherm.toml`, sensor bench |
| Residual error after trim | ±2.5 C | not measured yet | trim bench |
| Supply current at tt | below 15 uA | not measured yet | sensor bench |

## Set-up

The machine must have the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, Icarus Verilog and the `signoff` command. `signoff` is the project's sign-off tool and is needed for every bench. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

Run the main job, the whole-circuit sensor bench at typical:

    make rtl && signoff sim signoff/hibtherm.toml sensor --corner tt

Run the tests (pytest, then the sign-off of every configuration in `signoff/`):

    make test

CI runs `bash .ci/run`, which installs what it uses and then runs `make test`.
