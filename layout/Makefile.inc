# ----------------------------------------------------------------------------
# Makefile.inc  comparator layout, rule measurement and their tests
# ----------------------------------------------------------------------------
# Included from the top-level Makefile, so every path is relative to the
# project root.

PYTHON_EXE        ?= /opt/eda/bin/python3
COMPARATOR_LAYOUT := build/layout/cassar_comparator.gds

.PHONY: layout layout-png rules rules-test

# ============================================================================
# Comparator layout
# ============================================================================

layout: $(COMPARATOR_LAYOUT)

# The kit's PCell library writes preprocessed modules under fixed names in
# the temporary folder and deletes them after import, so two builds on one
# machine collide. Each build gets a temporary folder of its own.
$(COMPARATOR_LAYOUT): layout/comparator.py
	mkdir -p $(dir $@) build/layout/tmp
	TMPDIR=$(abspath build/layout/tmp) $(PYTHON_EXE) layout/comparator.py $@

layout-png: $(COMPARATOR_LAYOUT) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $(COMPARATOR_LAYOUT) doc/comparator_layout.png \
	    "cassar_comparator with its trim bank: \$$PYTHON_EXE layout/comparator.py, then layout/plot.py"

# ============================================================================
# Rule measurement
# ============================================================================

# rules.py fails with a message when the layout is missing.
rules: $(COMPARATOR_LAYOUT)
	$(PYTHON_EXE) layout/rules.py $(COMPARATOR_LAYOUT)

rules-test:
	$(PYTHON_EXE) tests/test_rules.py
