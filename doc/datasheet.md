# hibtherm datasheet

hibtherm is a junction-temperature sensor hard macro for IHP SG13G2. You place it beside the circuit whose junction temperature you want to read, feed it a 1 MHz reference clock, and it returns a 16-bit count that rises with temperature. It reads from -40 to 110 C on a 1.08 to 1.32 V supply. A two-point trim on the tester at 30 and 90 C sets its slope and offset, so you need no per-part table.

## How it works

A self-cascode MOS element makes vsense, a voltage proportional to absolute temperature. A two-stage OTA forces vsense across one tap of an rppd ladder, and the slope code on trim_slope[5:0] chooses the tap. A cascoded PMOS mirror copies the ladder current into the element, the OTA bias, the comparator and a relaxation oscillator. The oscillator charges a 1 pF MIM capacitor with the copied current until a comparator trips against vref and resets it, so its frequency is proportional to the current. It runs near 2 MHz at 27 C (8192 counts in the 4096 us window at mid codes, row conversion_typical below). A level buffer restores the comparator output to full swing and drives osc_out.

The counter (hibtherm_counter, SystemVerilog) counts the rising edges of osc_out while a window of 4096 clk_ref cycles is open. It starts from trim_offset instead of zero, so the result already carries the offset trim. The slope code sets the count's gain in counts per kelvin, and the offset sets where the count lies.

The converter contains a start-up circuit that holds it off while en is low and releases it once after en rises, so the loop settles into its single operating point with current.

## Pins

The analog top (hibtherm_analog) and the counter together form the macro.

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| VDDA | supply | 1.08 to 1.32 V | Analog supply |
| VSSA | supply | 0 V | Analog ground |
| en | input | VDDA logic | High enables the converter. Low holds it off |
| vref | input | 0.5 V, analog | Comparator threshold of the oscillator, from the on-chip reference. Its limits are under "Reference" below |
| trim_slope[5:0] (s0..s5) | input | VDDA logic | Slope code, s0 is the least significant bit. Hold it static while converting |
| osc_out | output | VDDA logic | Oscillator output, near 2 MHz at 27 C. The counter counts its rising edges. The benches load it with 10 fF |
| clk_ref | input | digital | 1 MHz reference clock that times the window |
| rst_n | input | digital | Asynchronous reset, active low. Clears count, done and error |
| en (counter) | input | digital | The analog enable as the counter sees it. A low level during a conversion spoils it |
| start | input | digital, synchronous to clk_ref | A rising edge starts a conversion. An edge during a conversion is ignored |
| trim_offset[15:0] | input | digital | Offset code in two's complement, sampled at the start edge |
| count[15:0] | output | digital | Result D = N + trim_offset, held until the next result |
| done | output | digital | High while count holds a new result. Low from a start edge until the result arrives |
| error | output | digital | Asserted with done when the conversion was spoilt. count then reads 0 |

## Layout

The analog top is one hard macro of 224.1 x 214.5 um (doc/layout_hibtherm_analog.png), drawn with Metal1 to Metal4, and with Metal5 and TopMetal1 only at its five MIM capacitors. Coordinates are in um from the macro's lower left corner. Each pin is a wire that ends on the macro's edge, labelled on its own metal.

| Pin | Edge | Position | Metal |
|---|---|---|---|
| VSSA | left and right, trunks over the whole height | x = 0.5 to 2.5 and 222.1 to 224.1 | Metal4, 2 um |
| VDDA | left and right, trunks over the whole height | x = 3.5 to 5.5 and 219.1 to 221.1 | Metal4, 2 um |
| s0, s1, s2, s3, s4, s5 | left | y = 186.09, 182.09, 178.09, 172.89, 168.89, 164.89 | Metal3, 0.4 um |
| en | left | y = 157.99 | Metal3, 0.4 um |
| vref | bottom | x = 124.88 | Metal4, 0.4 um |
| osc_out | bottom | x = 172.18 | Metal4, 0.4 um |

Join VDDA and VSSA on both trunks. Route vref away from osc_out and from clk_ref, because the comparator trips against it. The macro's own wiring keeps vsense and tap between VSSA shields and away from the oscillator's nets. Route over the macro only on Metal5 and above, and keep clear of its MIM capacitors.

## Operating conditions

| Parameter | Condition |
|---|---|
| Supply VDDA | 1.08 to 1.32 V, 1.2 V typical |
| Junction temperature | -40 to 110 C |
| clk_ref | 1 MHz |
| vref | 0.5 V from the on-chip reference |
| Analog supply current | below 15 uA at typical, 1.2 V and 27 C (12.71 uA in .ci/run of revision 28609f1) |
| Trim insertions | 30 and 90 C at 1.2 V |

The count is proportional to the window, so clk_ref must have the same frequency in your system as on the tester.

## Reference

The benches feed vref from a fixed 0.5 V source through 10 kOhm with 10 pF, so no figure below contains reference drift. The product's on-chip reference drift adds a mostly linear error, because the oscillator period scales with vref, and the two-point trim removes most of it together with the sensor's own slope and offset. Two parts remain after trim. A linear drift of α per kelvin leaves α (T - 30)(T - 90) of the count's relative change, and the curvature of a bandgap's parabolic drift passes straight into the reading. Neither is the same from part to part, so KAPPA cannot remove them. Your reference must therefore meet these limits:

| vref parameter | Limit | Residual that it adds after trim |
|---|---|---|
| Level | 0.5 V | none, the trim takes it |
| Linear temperature coefficient | at most 10 ppm/K | 0.10 C |
| Largest deviation from a straight line over -40 to 110 C | at most 0.02 % | 0.11 C |
| Line regulation | at most 0.1 %/V | about 0.08 C over 1.08 to 1.32 V at 27 C |
| Source impedance at DC | at most 10 kOhm | |
| Decoupling at the pin | at least 10 pF to VSSA | |

For comparison, a reference with 50 ppm/K of linear drift adds 0.48 C, and one that stays within a 0.1 % box with its parabola peaking at 35 C adds 0.54 C, both at -40 C. The residuals come from the count model with the tt parameters of the model bench in .ci/run of revision a4417e5 (extracted core), read through each part's own straight line at code 32 (`hibtherm-model PARAMETERS.json --vref-alpha 10e-6 --vref-box 2e-4`, and the model bench prints `vref_linear_residual_c` and `vref_parabola_residual_c` for 50 ppm/K and a 0.1 % box). The comparator draws only a kick of charge at each reset, which the decoupling takes.

## Transfer function

The counter gives D = N + trim_offset, where N is the number of oscillator edges in the 4096 us window. You convert D to temperature in two steps:

    u = D / 25 - 50           (C)
    T = u + KAPPA (u - 30) (u - 90)

KAPPA is 1.99e-4 per kelvin (`KAPPA` in `hibtherm/trim.py`). It was fitted to conversions at code 32 from -40 to 110 C at tt and 1.2 V by the sweep bench, `signoff sim signoff/hibtherm.toml sweep --corner tt`, at revision cb0c4b8, with the element, OTA, ladder and mirror from their extracted layouts and the start-up and oscillator leaves from their schematics. That run printed kappa_per_k 1.9884e-4 with a fit error of 0.388 C and 22.69 counts/K at code 32. The curvature term is zero at both insertions, so the trim remains a plain slope and offset trim. For example, D = 2125 gives u = 35 C and T = 34.945 C (`hibtherm.trim.temperature_c`).

After trim one count is about 1/25 C. The worst step of one count over the range is 0.041 C (resolution row below).

## Conversion sequence

1. Hold rst_n low, then release it while start is low. count and done are then 0.
2. Set trim_slope[5:0] and raise en. The start-up row below holds the converter to 20 us from en, so wait at least that long before the first start.
3. Set trim_offset and raise start, synchronous to clk_ref. The counter samples the rising edge, loads trim_offset, clears done and opens the window for 4096 cycles of clk_ref.
4. The window closes after 4.096 ms. Once the gate has passed back from the oscillator domain (a few osc_out and clk_ref cycles), count takes the result and done rises. A conversion therefore takes about 4.1 ms.
5. Read count while done is high. It holds until the next start.

A conversion is spoilt when en falls or osc_out stops at any time from the start edge to the hand-back. The counter watches osc_out through a 3-bit Gray count of its edges, synchronised into the clk_ref domain, and takes two clk_ref cycles without a change as a stop. A spoilt conversion still runs its full window, then raises done and error together with count at 0. If the oscillator never hands the count back, the counter gives up 16 clk_ref cycles after the window and ends with error. The next start edge converts normally. A start edge seen during a conversion is ignored, so a window is never cut short.

After a dip of VDDA the converter restarts by itself with en held high. The recovery row below gives the time from VDDA's return to the settled ladder current after a 10 us dip to 0.5 V.

## Trim procedure

The tester converts at three slope codes at each insertion, with trim_offset at 0, so that count is N itself. It converts four times at each code and the trim averages the counts, because the count carries noise (see "Noise" below).

1. Bring the part to 30 C at VDDA = 1.2 V with en high.
2. Convert four times at each of the slope codes 8, 32 and 56, and record each count.
3. Bring the part to 90 C and repeat step 2.
4. Write the counts to a CSV file with the header `temp_c,code,count`, one line per count, in any order. Several lines for one temperature and code are averaged.
5. Run `hibtherm-trim COUNTS.csv` (or `python3 -m hibtherm.trim COUNTS.csv`). Add `--out FILE` to have the result written to a file as well.
6. Store the printed slope_code for trim_slope[5:0] and the printed offset for trim_offset[15:0].

Twelve 4.1 ms conversions take about 49 ms of tester time at each insertion. An input file with one conversion per code looks like this:

    temp_c,code,count
    30,8,9055
    30,32,7267
    30,56,6069
    90,8,10847
    90,32,8705
    90,56,7270

For this file (`tests/cases/trim_typical.csv`) the command prints:

    slope_code = 27
    offset = -5579
    predicted_slope = 24.9949

The trim takes ln N as a quadratic in ln R_tap through the three codes at each insertion, which predicts the count at every code. It picks the code whose predicted slope is nearest 25 counts/K and then the offset that centres the remaining error at 35 C. predicted_slope is that code's slope in counts/K.

On any of the errors below the command prints `hibtherm.trim: error:` and the cause on stderr, prints nothing on stdout, writes no output file and exits with status 2.

| Cause | Message |
|---|---|
| Header other than temp_c,code,count | header must be temp_c,code,count |
| A line with more than three fields | line N has more than three fields |
| A temperature other than 30 or 90 C | temperature T C is not an insertion (30 or 90 C) |
| A file that cannot be read | the system's own message |
| A temperature or code that is not a number | temperature 'x' is not a number, code 'x' is not a number |
| A code that is not an integer | code 'x' is not an integer |
| A code outside 0 to 63 | code C is outside 0 to 63 |
| A code other than 8, 32 or 56 | code C is not a measured trim code (8, 32, 56) |
| A count that is missing (no line or an empty field) | count missing at T C, code C |
| A count that is not a number, not finite or not positive | count 'x' at T C, code C is not a number, is not a finite number, or is not positive |
| A count that falls from 30 to 90 C | count at code C falls from 30 C to 90 C |
| A chosen code of 0 or 63 | chosen slope code C is out of the trim range (1 to 62) |
| An offset outside the 16-bit range | offset O does not fit the 16-bit trim_offset |

## Results

The rows are the specification's limits (signoff/hibtherm.limits.toml) followed by the project's own rows (signoff/hibtherm.toml), judged by `signoff run signoff/hibtherm.toml` in CI at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs) and fast_hot (ff, 1.32 V, 110 C, bcs). Every figure below comes from `.ci/run` of revision 28609f1 in a fresh clone, and the table is `python3 tools/results_table.py` on that run's values.csv. Each cell is the worst figure at that corner over its temperatures and codes, or the range over the 20 mismatch samples. A row limited to tt reads "not judged" at the other corners.

The simulated netlist holds all eight analog leaves from their extracted layouts, joined as in spice/hibtherm_analog.sp, with the coupling of the ladder, the start-up and the oscillator's leaves grounded. The residual, residual_mismatch, supply_shift and resolution rows are judged on these leaves without the wiring between them. That wiring is carried only by the analog top's own configuration (signoff/hibtherm_analog.toml), whose one row, conversion_typical, converts on the whole extracted macro and reads 2.3 % fewer oscillator cycles at tt, 27 C and mid codes (.ci/run of revision 28609f1), almost all of it the 16.7 fF of wire on iosc (doc/design_notes.md, "Analog top"). The logic rows come from the RTL in Icarus and the routed counter (OpenROAD), and model_agreement and model_mismatch from the model against the extracted core.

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

dead_time, count_noise, noise_residual and direct_operating_point are not met and stand in signoff/pending with their reasons (see "Open items"). model_mismatch is a stretch row, printed only.

### Count against temperature

![Count against temperature at each corner](datasheet_count.png)

The untrimmed count N at 1.2 V and each corner's chosen slope code, from the trim bench's conversions (dots, extracted core) and from the model's transfer at the code that the model's own trim picks (lines), both from the CI run of revision f9a37ae, before the OTA's redesign.

### Trimmed error

![Trimmed error against temperature at each corner and supply](datasheet_error.png)

The error of the trimmed reading against the true junction temperature, from the trim bench's error figures at each corner and supply (CI run of revision f9a37ae, extracted core, before the OTA's redesign). The lines at ±2.5 C are the residual limit. The worst point is slow_cold at -40 C and 1.32 V (+1.55 C), where the element's own curvature and the supply shift add.

### Mismatch

![Residual and slope code over the mismatch samples](datasheet_mismatch.png)

Each mismatch sample at tt and 1.2 V is trimmed on its own. In .ci/run of revision 28609f1 the 20 samples read a residual of 0.28 to 1.04 C at slope codes 22 to 27, against the ±3.0 C limit. The model's Monte Carlo of 1000 seeded draws at tt reads a worst residual of 1.04 C at codes 13 to 31, so the stretch row (±1.0 C) is missed by the model. The picture above comes from the CI run of revision f9a37ae, before the OTA's redesign, when the samples read 0.16 to 1.20 C.

Mismatch that acts linearly in temperature (the OTA offset, mirror and element threshold) is removed by the trim along with the corner's own slope and offset.

## Model

The Python model (`hibtherm/model.py`, described in doc/model.md) predicts the count from block simulations at each corner: the element's PTAT slope with its intercept and current gain, the ladder's resistance with its temperature coefficients, the OTA's offset, the oscillator's current gain, and the dead time with its temperature coefficient. The model bench takes every parameter from block simulations at the corner it runs, and compares the model's count with its own whole-circuit conversion at 27 C and code 32.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Transistor count at 27 C, code 32 | 8152.0 | 6899.4 | 9738.8 |
| Model count | 8151.4 | 6899.4 | 9731.5 |
| count_error_pct, model against transistors | 0.007 % | 0.000 % | 0.075 % |
| residual_model_c, trimmed error of the nominal model | 0.89 C | 0.62 C | 0.47 C |
| dead_time_pct, dead time as a share of the period at 27 C | 2.12 % | 2.20 % | 2.31 % |
| Monte Carlo worst trimmed error, codes | 1.04 C, 13 to 31 | 1.62 C, 1 to 15, some draws refused | 0.77 C, 32 to 51 |
| Count noise estimate from 1 mHz, one conversion | 8.9 counts (0.38 C) | 7.8 counts (0.40 C) | 10.2 counts (0.37 C) |
| Share of the mirror and the OTA | 85 %, 12 % | 86 %, 11 % | 84 %, 13 % |
| Drift estimate from 3 nHz to 1 mHz | 9.3 counts (0.40 C) | 8.2 counts (0.42 C) | 10.7 counts (0.39 C) |

All figures are from the model bench in .ci/run of revision 28609f1, with all eight analog leaves extracted. At slow_cold the model's own trim picks codes down to 1 over its mismatch draws and refuses some, so a slow part with an unlucky draw can reach the bottom of the ladder. Mismatch on transistors is run at tt only.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure here is an estimate from .noise of the closed loop, referred to the count through the 4096-cycle window's sinc squared weight, and not a measured figure. The band starts at 1 mHz, because the insertions are minutes apart. Flicker below 1 mHz, over the part's life, is a slow drift of the trimmed reading, printed separately in the table above and not taken out by the trim. The trim carries the noise of its insertion counts to the ends of the range: errors e30 and e90 at the insertions put e30 (90 - T)/60 + e90 (T - 30)/60 into the reading at T, so the reading at -40 C carries 2.66 times the noise of one conversion when one conversion is taken at each code. The tester therefore averages four conversions at each code, whose noise is the same integral over a window four times longer. Because flicker dominates, this lowers the insertions' noise only by a few percent, and the circuit itself must become quieter. The noise_residual row adds three times the carried noise to the trim bench's own error at each temperature and supply, and is open at 3.5 to 4.6 C against 2.5 C until the count noise meets its 0.1 C row.

## Open items

These items stand in signoff/pending and are still run and printed:

| Item | State |
|---|---|
| count_noise | 0.37 to 0.40 C rms per conversion against 0.1 C, an estimate from .noise, most of it flicker of the mirror's 6/1 um units. Quieter mirror units are drawn and measured but wait for a start-up that works with them, and the OTA's input pair is held to 24 um2 a side by its gate current onto vsense |
| noise_residual | 3.5 to 4.6 C against 2.5 C, because of count_noise |
| direct_operating_point | the loop bench's operating points at slow_cold, -40 C and code 63 need ngspice's transient fallback (4 of them). The margins there are still measured (114 deg) |
| dead_time | 2.12 % of the period at tt against 2 %, after four attempts (doc/design_notes.md) |
| dead_time | 2.43 % of the period at tt, 27 C and code 32 against 2 %. About 4.7 ns of the 12.1 ns is the comparator's trip delay and 5.4 ns the level buffer's reset stretch, which was lengthened to hold supply_shift at slow_cold. Three attempts reached 2.22, 2.10 and 1.66 %, and each made the period follow the supply more at 110 C, so the design was kept. The trimmed residual rows are met with it |
| crossing_element_dc_window | element_dc reads vsense/UT outside 2.55 to 2.78 at ss_hot_low, ff_cold_high and ff_hot_low, because its feed resistor makes the element current follow VDDA. A feed that follows absolute temperature misses the window at slow_cold and fast_hot as well, and element units of 2.5 to 7 um leave a spread of at least 0.28 UT against the window's 0.23 UT |

The crossing item comes from `make crossings`, described in doc/crossings.md.

## Plots

`tools/datasheet_plots.py` makes the PNG files in doc/ from a sign-off run and says which it made and which it could not:

    python3 tools/datasheet_plots.py build/signoff/hibtherm/spec/values.csv --run "CI run of revision f9a37ae" [--transfer tt=PATH ...]

It reads the corners and slope codes from values.csv, the trim bench's count and error figures and the trim_mc samples from the bench logs beside it, and each corner's model transfer record (a CSV file with the columns temp_c and count) from `--transfer`. It needs matplotlib (`pip install .[plots]`).
