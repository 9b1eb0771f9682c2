# Test cases

Every file here is test input written for the project's own tests and benches.

| File | Used by | Contents |
|---|---|---|
| trim_typical.csv, trim_swapped.csv, trim_missing.csv, trim_falling.csv | tests/test_trim.py | insertion counts for the trim procedure |
| model_parameters_tt.json | benches/logic.py, tests/test_logic.py | model parameters that set the oscillator frequency in the logic testbench |
| model_noise.raw | tests/test_model.py | a short ngspice .noise listing for the noise reader |
| datasheet_values*.csv, datasheet_trim*.log, datasheet_transfer.csv | tests/test_datasheet_plots.py | small sign-off tables, bench logs and a model transfer record, good and garbled, for the plot script's reader |

model_parameters_tt.json holds typical design values at tt (PTAT slope 0.2275 mV/K, R_tap of 68.2 kOhm at code 32 and 27 C, rppd TC1 of 170e-6 per K and TC2 of 0.4e-6 per K², current gain of 2.0e12 Hz/A, dead time of 5 ns with 1e-3 per K). They only place the oscillator's frequency over the sensor's range for the logic test, and are not a sign-off figure. It was written with `hibtherm.model.Parameters.save`.
