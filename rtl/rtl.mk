RTL_BUILD      := build/rtl
RTL_SOURCES    := rtl/trim_sar.sv
RTL_COSIM_TOP  := rtl/trim_sar_cosim.sv
RTL_VVP        := $(RTL_BUILD)/trim_sar_cosim.vvp
IVERILOG       ?= iverilog
NGSPICE_LIBDIR ?= /usr/local/lib/ngspice
RTL_COSIM_LIBS := $(addprefix $(NGSPICE_LIBDIR)/,ivlng.so ivlng.vpi libvvp.so)

.PHONY: rtl rtl-test clean-rtl

rtl: $(RTL_VVP) | $(RTL_COSIM_LIBS)

# ICARUS IMAGE FOR D_COSIM
# The SAR under its simulation-only top, whose output prelude works round
# d_cosim's uninitialised record of the outputs (rtl/trim_sar_cosim.sv).
$(RTL_VVP): $(RTL_SOURCES) $(RTL_COSIM_TOP) rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s trim_sar_cosim -o $@ $(RTL_SOURCES) $(RTL_COSIM_TOP)

# RUNTIME LIBRARIES
# These come with ngspice, so a missing one stops the build instead of
# failing later inside a simulation.
$(RTL_COSIM_LIBS):
	@echo "rtl: $@ is missing, ngspice needs its Icarus d_cosim libraries" >&2
	@exit 1

# TESTBENCH AND RESET TEST
# The figures are judged by signoff. Here any failed check or unknown output
# also fails the target.
rtl-test:
	@figures=$$(IVERILOG=$(IVERILOG) sh rtl/test.sh) || exit 1; echo "$$figures"; \
	! echo "$$figures" | grep -qv ' = 0$$'

clean-rtl:
	rm -rf $(RTL_BUILD)
