# ----------------------------------------------------------------------------
# Makefile.inc  SAR control through the OpenROAD flow
# ----------------------------------------------------------------------------
# Included from the top-level Makefile, so every path is relative to the
# project root.

FLOW_HOME    ?= /opt/orfs/flow
FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/cassar_sar/base
FLOW_FINAL   := $(FLOW_RESULTS)/6_final.odb
FLOW_INPUTS  := flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl \
                flow/cts_off.tcl flow/cts_on.tcl $(SAR_RTL)

.PHONY: flow

flow: $(FLOW_FINAL)

# The stock flow runs where it lies, and everything it writes goes below
# build/flow. A changed input starts it over from synthesis.
$(FLOW_FINAL): $(FLOW_INPUTS)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	/usr/bin/time -f 'flow: %e s wall, %U s user, %S s system' -o $(FLOW_WORK)/time.txt \
	    $(MAKE) --no-print-directory -C $(FLOW_HOME) \
	        DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK)) \
	        > $(FLOW_WORK)/flow.log 2>&1 \
	    || { tail -n 40 $(FLOW_WORK)/flow.log; exit 1; }
	cat $(FLOW_WORK)/time.txt
	test -f $(FLOW_RESULTS)/6_final.spef
	test -f $(FLOW_RESULTS)/6_final.v
