BUILD       := ../build/rtl
IVERILOG    ?= iverilog
NGSPICE     ?= ngspice
NGSPICE_LIB ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../lib/ngspice)
SOURCES     := cosmatch_logic.sv cosmatch_logic_cosim.sv

.PHONY: all runtime clean

all: $(BUILD)/cosmatch_logic.vvp runtime

$(BUILD)/cosmatch_logic.vvp: $(SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s cosmatch_logic_cosim -o $@ $(SOURCES)

$(BUILD):
	mkdir -p $@

# d_cosim loads the shim and libvvp from ngspice's library folder. libvvp
# must come from the same Icarus release as the compiler, because it refuses
# a design file from another release at run time.
runtime:
	@for file in ivlng.so ivlng.vpi libvvp.so; do \
	  test -f $(NGSPICE_LIB)/$$file || { echo "missing $(NGSPICE_LIB)/$$file"; exit 1; }; \
	done
	@version=$$($(IVERILOG) -V 2>/dev/null | sed -n 's/^Icarus Verilog version \([^ ]*\).*/\1/p'); \
	  test -n "$$version" || { echo "cannot read the $(IVERILOG) version"; exit 1; }; \
	  grep -qaF "$$version (" $(NGSPICE_LIB)/libvvp.so || \
	    { echo "$(NGSPICE_LIB)/libvvp.so is not Icarus $$version"; exit 1; }

clean:
	rm -rf $(BUILD)
