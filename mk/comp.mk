# Comparator: drawn layout, the couplings of its matched pairs, and its picture

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: comp-gds comp-pairs comp-png

comp-gds:
	$(PYTHON) tools/draw_comp.py --out build/gds/sar_comp.gds

# Magic's extraction of the drawn comparator (signoff extract), and each matched pair's couplings side by side
comp-pairs: comp-gds
	$(SIGNOFF) extract signoff/sar_comp.toml sar_comp
	$(PYTHON) tools/comp_pairs.py build/extracted/sar_comp.spice

# the picture in doc/sar_comp.png, committed beside its generator
comp-png: comp-gds
	$(KLAYOUT_PYTHON) tools/plot_array.py build/gds/sar_comp.gds doc/sar_comp.png
