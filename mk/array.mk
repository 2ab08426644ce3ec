# Capacitor array: drawn layout, its extraction for the whole converter, and its picture

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: gds extract array-png

gds:
	$(PYTHON) tools/draw_array.py --out build/gds/sar_array.gds

# Magic's extraction of the drawn array (signoff extract), and the netlist that the whole converter simulates:
# the same with couplings under 0.1 fF between two bottom plates moved to ground (tools/lump_couplings.py)
extract: gds
	$(SIGNOFF) extract signoff/sar_array.toml sar_array
	$(PYTHON) tools/lump_couplings.py build/extracted/sar_array.spice --out build/extracted/sar_array_lumped.spice

# the picture in doc/sar_array.png, committed beside its generator
array-png: gds
	$(KLAYOUT_PYTHON) tools/plot_array.py build/gds/sar_array.gds doc/sar_array.png
