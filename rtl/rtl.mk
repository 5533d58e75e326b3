RTL_BUILD      := build/rtl
RTL_VVP        := $(RTL_BUILD)/trim_sar_cosim.vvp $(RTL_BUILD)/trim_sar_iq_cosim.vvp
RTL_DESIGNS    := trim_sar trim_sar_iq
IVERILOG       ?= iverilog
NGSPICE_LIBDIR ?= /usr/local/lib/ngspice
RTL_COSIM_LIBS := $(addprefix $(NGSPICE_LIBDIR)/,ivlng.so ivlng.vpi libvvp.so)

.PHONY: rtl rtl-test clean-rtl

rtl: $(RTL_VVP) | $(RTL_COSIM_LIBS)

# ICARUS IMAGES FOR D_COSIM
# Each SAR top is built under a simulation-only top, whose output prelude works
# round d_cosim's uninitialised record of the outputs (rtl/cosim_prelude.sv).
$(RTL_BUILD)/trim_sar_cosim.vvp: rtl/trim_sar.sv rtl/cosim_prelude.sv rtl/trim_sar_cosim.sv
$(RTL_BUILD)/trim_sar_iq_cosim.vvp: rtl/trim_sar.sv rtl/trim_sar_iq.sv rtl/cosim_prelude.sv rtl/trim_sar_iq_cosim.sv

$(RTL_VVP): rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $(basename $(@F)) -o $@ $(filter %.sv,$^)

# RUNTIME LIBRARIES
# These come with ngspice, so a missing one stops the build instead of
# failing later inside a simulation.
$(RTL_COSIM_LIBS):
	@echo "rtl: $@ is missing, ngspice needs its Icarus d_cosim libraries" >&2
	@exit 1

# TESTBENCHES AND RESET TESTS
# The figures are judged by signoff. Here any failed check or unknown output
# of either design also fails the target.
rtl-test:
	@for design in $(RTL_DESIGNS); do \
	    figures=$$(IVERILOG=$(IVERILOG) sh rtl/test.sh $$design) || exit 1; \
	    echo "$$figures" | sed "s/^/$$design: /"; \
	    ! echo "$$figures" | grep -qv ' = 0$$' || exit 1; \
	done

clean-rtl:
	rm -rf $(RTL_BUILD)
