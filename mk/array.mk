# Capacitor array: drawn layout and its picture

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: gds array-png

gds:
	$(PYTHON) tools/draw_array.py --out build/gds/sar_array.gds

# the picture in doc/sar_array.png, committed beside its generator
array-png: gds
	$(KLAYOUT_PYTHON) tools/plot_array.py build/gds/sar_array.gds doc/sar_array.png
