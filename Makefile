# hibtherm build

RTL_DIR := build/rtl
COUNTER := rtl/hibtherm_counter.sv
IVERILOG := iverilog -g2012

.PHONY: rtl gds test clean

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

test: rtl gds
	python3 -m pytest
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(RTL_DIR) build/gds
