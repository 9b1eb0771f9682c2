# Corner crossings

CROSSINGS_CONFIG := crossings/hibtherm_crossings.toml

.PHONY: crossings

# Run the short benches at the crossings, outside CI
# Failing rows are the record of this run, so a failing verdict does not stop make.
crossings: rtl extracted
	signoff run -j 2 $(CROSSINGS_CONFIG) || echo "crossings: signoff run exited with status $$?, report in build/signoff/hibtherm_crossings"
