# hibtherm build

RTL_DIR := build/rtl
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
COUNTER := rtl/hibtherm_counter.sv
IVERILOG := iverilog -g2012

.PHONY: rtl gds extracted reading pictures test clean

rtl: $(RTL_DIR)/hibtherm_counter.vvp $(RTL_DIR)/hibtherm_counter_w32.vvp

$(RTL_DIR)/hibtherm_counter.vvp: $(COUNTER)
	@mkdir -p $(RTL_DIR)
	$(IVERILOG) -o $@ $<

# Shorten the window for transistor benches
$(RTL_DIR)/hibtherm_counter_w32.vvp: $(COUNTER)
	@mkdir -p $(RTL_DIR)
	$(IVERILOG) -P hibtherm_counter.WINDOW_CYCLES=32 -o $@ $<

# Draw the core from its layout scripts
gds:
	sh layout/build.sh

# Renew the layout pictures in doc/
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
pictures: gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) flock /tmp/hibtherm-klayout.lock klayout -zz -r layout/snapshot.py

# Extract the drawn leaves and reduce them for simulation
DRAWN := ptat_element vi_ota pmos_mirror trim_ladder vi_startup comparator osc_core level_buffer
extracted: gds
	@mkdir -p build/reduced
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	for cell in ptat_element vi_ota pmos_mirror; do \
		python3 tools/reduce_netlist.py --dummies build/gds/$$cell.dummies \
			build/extracted/$$cell.spice build/reduced/$$cell.spice || exit 1; \
	done
	for cell in trim_ladder vi_startup comparator osc_core level_buffer; do \
		python3 tools/reduce_netlist.py --grounded --dummies build/gds/$$cell.dummies \
			build/extracted/$$cell.spice build/reduced/$$cell.spice || exit 1; \
	done

# Convert at 27 C with the typical part's trim codes and print the reading
TYPICAL_CODE = python3 -c 'from hibtherm.trim import load_typical; print(load_typical().slope_code)'
reading: rtl extracted
	signoff sim signoff/hibtherm.toml sensor --corner tt --at code=$$($(TYPICAL_CODE))

test: rtl extracted
	python3 -m pytest
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(RTL_DIR) build/gds build/extracted build/reduced

# Corner crossings, outside CI
include crossings/Makefile.inc
