# Count model

The count model in `hibtherm/model.py` predicts the counter's result from figures of the single blocks. The element gives a straight line in absolute temperature, the OTA forces that voltage plus its offset across the selected tap of the ladder, and the oscillator turns the loop current into a frequency with a fixed dead time in each period:

    v_line(T) = ptat_slope_v_per_k * T + vsense_offset_v                 (T in kelvin)
    R_tap(code, T) = resistance_ohm * ladder(code) / ladder(32) * (1 + resistor_tc1 dT + resistor_tc2 dT^2)
    I_feed(T) = v_line(T) / R_tap(32, T)
    I * R_tap(code, T) = v_line(T) * (1 + element_current_gain * ln(I / I_feed(T))) + ota_offset_v * (1 + ota_offset_tc_per_k dT)
    period = 1 / (current_gain_hz_per_a * I) + delay_s * (1 + delay_tc_per_k dT)
    N = 4096 us / period + trim_offset

Here dT is the temperature less 27 C and ladder(code) = 0.77 + 0.0086 code. The loop current I is solved by Newton's method, because vsense rises with the current that the element carries.

## Parameters and their block simulations

The model bench (`benches/model.py`) takes every parameter from block simulations at the corner being run, through the sign-off's models and netlist, so the drawn core is simulated from its extracted netlist. All of them are taken at the loop current of code 32. No figure is carried from one run to the next.

| Parameter | Meaning | Block simulation |
|---|---|---|
| ptat_slope_v_per_k, vsense_offset_v | The element's straight line through its value at 27 C, slope fitted from -40 to 110 C | ptat_element fed from the pmos_mirror's element leg, with pg set by a replica of the ladder leg so that the ladder leg carries v_line/R_tap. The line is fitted again until it moves less than 1e-4. |
| element_current_gain | (dvsense/d ln I)/vsense at 27 C | The same deck with the feed raised by 1.2 times |
| resistance_ohm, resistor_tc1, resistor_tc2 | R_tap at code 32 and 27 C, and its temperature coefficients | A second trim_ladder at code 32 fed with 1 uA in the same sweep |
| ota_offset_v, ota_offset_tc_per_k | v(tap) - v(vsense) at 27 C, and its linear coefficient | The converter loop (element, OTA, ladder, start-up and mirror) with the oscillator leg held at 0.25 V |
| current_gain_hz_per_a | 1/(charging time x ladder-leg current) | relax_osc fed from the pmos_mirror, pg set by the replica at the loop current, 20 periods at 27 C |
| delay_s, delay_tc_per_k | Dead time at 27 C (trip delay, reset and release), and its linear coefficient | The same deck at -40, 27 and 110 C |

The charging time is 0.5 V over the slope of the capacitor's ramp between 0.1 and 0.4 V, so the dead time is the part of the period that the ramp does not explain.

The first form of the model had only the four parameters of the specification. The block simulations showed that three more are needed. The element's line does not pass through 0 K (vsense_offset_v is 8.4 mV at tt), vsense rises with its current (element_current_gain is 0.12), and the OTA's systematic offset is 0.8 % of vsense at tt. Without ota_offset_v the model misses the transistor count at 27 C by -0.90, -0.59 and -1.26 % at tt, slow_cold and fast_hot. Without element_current_gain the model's trim picks codes 23, 6 and 46, against 24, 9 and 44 from the trim bench. A parameter file without the three refinements still loads, with each of them at zero.

## Running the model

Run the bench at one corner:

    signoff sim signoff/hibtherm.toml model --corner tt --out build/signoff/model_tt

It writes `parameters.json` and `model_transfer.csv` into its run folder (`build/signoff/model_tt/spec/model/tt`). The CSV holds the trim that the model's own counts give (slope code and offset) and the count, reading and error at every degree from -40 to 110 C. You can print the same transfer from any parameter file:

    python3 -m hibtherm.model build/signoff/model_tt/spec/model/tt/parameters.json --csv transfer.csv

## Results

The figures below come from the model bench in the CI run of revision f9a37ae (`signoff run signoff/hibtherm.toml`), on the core extracted by `make extracted`, with vi_startup, comparator, osc_core and level_buffer on the schematic. The transistor count is the bench's own whole-circuit conversion at 27 C and code 32 (benches/trim.py's Converter). The trim bench's figures, in parentheses, come from the same run.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Transistor count at 27 C, code 32 | 8239.4 | 6966.5 | 9853.3 |
| Model count | 8240.0 | 6967.4 | 9847.3 |
| count_error_signed_pct (row model_agreement, at most 1 %) | +0.007 % | +0.014 % | -0.061 % |
| Slope code chosen from model counts (trim bench) | 25 (25) | 9 (11) | 45 (44) |
| residual_model_c (trim bench's residual_c) | 0.26 C (0.54 C) | 0.51 C (1.55 C) | 0.48 C (1.08 C) |
| dead_time_pct (row dead_time, at most 2 % at tt) | 2.44 % | 2.49 % | 2.69 % |
| noise_estimate_counts_rms | 9.3 | 8.0 | 10.9 |
| noise_estimate_c_rms | 0.39 C | 0.40 C | 0.39 C |
| Wall time of the bench, one thread beside seven other jobs | 61 s | 55 s | 69 s |

residual_model_c is the trimmed error of the nominal model, which keeps only the element's straight line and so leaves out the element's own curvature. The gap to the trim bench's residual is mostly that curvature, together with the supply range, which the model does not cover.

The dead time at tt is 12.1 ns in a 496.6 ns period, 2.44 %, so the dead_time row is not met. doc/design_notes.md gives three attempts to lower it, and why the design was kept. In a scratch run of the bench's oscillator deck at tt, about 4.7 ns of it was the trip delay from the capacitor crossing vref to the start of the discharge, and osc_out stayed low for 5.4 ns of reset stretch. The rest passed between the release and the start of the next ramp, or comes from the ramp's slight bow, which the charging slope taken between 0.1 and 0.4 V leaves in the dead time.

## Mismatch

The model's Monte Carlo draws the parameters 1000 times with seed 1. Each spread follows from the kit's matching data and the device areas read from the simulated netlist, at gm/Id from the loop's operating point. The coefficients are from the IHP SG13G2 ngspice models:

| Device | Coefficient | Source |
|---|---|---|
| sg13_lv_nmos | 3.9 mV um (Vth), 0.5 % um (mobility), 4 nm (W), 2 nm (L) | sg13g2_moslv_mismatch.lib, ngspice mismatch parameters |
| sg13_lv_pmos | 2.2 mV um, 0.33 % um, 4 nm, 2 nm | sg13g2_moslv_mismatch.lib, ngspice mismatch parameters |
| rppd | 1.5 % um (sheet), 0.01 um^1.5 (W and L) | resistors_mod_mismatch.lib, subcircuit rppd (R3-CMC local variation) |
| cap_cmim | 1 % um | capacitors_mod_mismatch.lib, subcircuit cap_cmim |

| Parameter | Sources of its spread | 1-sigma at tt |
|---|---|---|
| ptat_slope_v_per_k | beta ratio of the element's two devices | 0.087 % |
| vsense_offset_v | Vth of the element's devices, the OTA's input pair and its load | 4.4 mV |
| resistance_ohm | the 96 rppd segments below the tap of code 32 | 0.054 % |
| current_gain_hz_per_a | oscillator leg against ladder leg, timing capacitor, comparator offset against 0.5 V | 3.2 % |
| delay_s | comparator leg against ladder leg, comparator tail against its bias diode | 6.2 % |

Each draw is trimmed by `hibtherm.trim.solve_trim` from its rounded counts at codes 8, 32 and 56 at 30 and 90 C, and its worst error from -40 to 110 C is kept. In the CI run of revision f9a37ae the worst draw at tt reads 0.55 C off (mc_residual_c, stretch row model_mismatch, at most 1.0 C), the mean is 0.23 C with a standard deviation of 0.11 C, and the chosen codes run from 16 to 33. The 20 transistor samples of trim_mc in the same run gave 0.16 to 1.20 C (standard deviation 0.26 C) at codes 21 to 30. The model's spread is less than half as wide, because every mismatch in it acts almost linearly in T and the trim removes it, while on transistors the element's curvature also moves with its current.

At slow_cold the draws pick codes 1 to 17 and the worst reads 1.17 C, and at fast_hot codes 35 to 56 and 0.57 C. These are printed, and the row is judged at tt only. A draw that asks for code 0 or 63 is refused by the trim, and the bench then prints its figures as mc_trimmed_residual_c over the other draws instead of mc_residual_c.

## Noise estimate

ngspice has no periodic noise analysis, so the count noise is an estimate. It is taken from `.noise` of the converter loop at 27 C with the oscillator leg held at 0.25 V, where the oscillator leg's current is read through a noiseless transresistance. The density of each block is weighted by the window's sinc^2(pi f 4096 us) from 1 mHz to 10 MHz, because the tester's insertions are minutes apart. The same density from 3 nHz to 1 mHz is printed as a drift estimate over the part's life. A relative change of the charging current moves the count by the charging time's share of the period. The oscillator's own noise (comparator and reset) is not included.

In .ci/run of revision a4417e5 the mirror gives 85 % of the variance at tt, nearly all of it flicker of the ladder and oscillator legs' 6/1 um units, the OTA 12 % and the element 3 %. The bench fails when the element, the OTA or the ladder's rppd segments give no noise at all. Because flicker noise dominates, the estimate depends on the lowest frequency, which is why the band starts at 1 mHz.

## Planted fault

tests/faults/timing_cap_density.patch sizes the timing capacitor for 1 fF/um2 instead of the kit's 1.5 fF/um2. On a patched copy the model bench at tt read current_gain_hz_per_a 1.365e12 against 2.035e12, the model still agreed with the transistors within 0.009 %, and the sensor bench read 5632 counts, so conversion_typical fails (at least 6554). The unpatched sensor bench read 8192 counts.
