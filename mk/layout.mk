# ============================================================================
# layout.mk -- the drawn core: GDS of core and its blocks, and its picture
# ============================================================================
# layout/core.py runs in a Python that has KLayout's module (PYTHON_EXE on
# these machines); its PCells come from the kit under PDK_ROOT.

PDK_ROOT      ?= /opt/pdk
KLAYOUT_PY    ?= $(or $(PYTHON_EXE),python3)
LAYOUT_BUILD  := build/layout
LAYOUT_CELLS  := core psw hdiv iref zcs
LAYOUT_SRC    := layout/core.py ip/core.spice ip/psw.spice ip/hdiv.spice ip/iref.spice ip/zcs.spice

.PHONY: layout layout-png layout-clean

layout: $(LAYOUT_BUILD)/core.gds $(LAYOUT_BUILD)/core.spice

$(LAYOUT_BUILD)/core.gds: $(LAYOUT_SRC)
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_PY) layout/core.py $(LAYOUT_BUILD)

# the core's netlist that every bench simulates: Magic's capacitance-only
# extraction (signoff extract), its parallel fingers merged
$(LAYOUT_BUILD)/core.spice: $(LAYOUT_BUILD)/core.gds signoff/core.toml layout/merge_fingers.py
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice $@

# committed picture of the core (doc/layout-core.png), remade by hand after a layout change
layout-png: $(LAYOUT_BUILD)/core.gds layout/png.py
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_PY) layout/png.py $< doc/layout-core.png

layout-clean:
	rm -rf $(LAYOUT_BUILD)
