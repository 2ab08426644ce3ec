# gist-sar: netlists, controller, benches and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists tables convert low-codes threshold wake power pd startup residue pytest test clean

all: netlists ctrl-cosim extract comp-gds

include mk/ctrl.mk
include mk/array.mk
include mk/comp.mk
include mk/model.mk
include mk/flow.mk

# generated netlists, committed beside their generators
netlists: spice/sar_array.spice spice/sar_drivers.spice spice/gist_sar.spice model/decks/unit_cap.sp \
	model/decks/array_rechecks.sp

spice/sar_array.spice: tools/gen_array.py
	$(PYTHON) tools/gen_array.py --out $@

spice/sar_drivers.spice: tools/gen_drivers.py
	$(PYTHON) tools/gen_drivers.py --out $@

spice/gist_sar.spice: tools/gen_top.py
	$(PYTHON) tools/gen_top.py --out $@

model/decks/unit_cap.sp: model/decks/make_unit_cap.py
	$(PYTHON) model/decks/make_unit_cap.py --out $@

model/decks/array_rechecks.sp: model/decks/make_array_rechecks.py model/search.py
	$(PYTHON) model/decks/make_array_rechecks.py --out $@

# gm/ID, Ron and delay tables at tt, ss and ff
tables:
	$(PYTHON) tools/sizing_tables.py --out build/tables

# whole converter at tt on the nine code-centre inputs, then one line a conversion from the typical run
convert: all
	$(SIGNOFF) sim signoff/gist_sar.toml convert --corner tt
	cat build/signoff/gist_sar.sim.convert/spec/convert/tt/post.log

# codes 10 to 16 and 26 to 32 at ff_low, where the tops come nearest their off switches' gates
low-codes: all
	$(SIGNOFF) sim signoff/gist_sar.toml low_codes --corner ff_low
	cat build/signoff/gist_sar.sim.low_codes/spec/low_codes/ff_low/post.log

# decision thresholds at tt, residue on top at every strobe
threshold: all
	$(SIGNOFF) sim signoff/gist_sar.toml threshold --corner tt

wake power pd: all
	$(SIGNOFF) sim signoff/gist_sar.toml $@ --corner $(if $(filter pd,$@),ff,tt)

# residue on top at every strobe at ss (design review R2), recorded in doc/runs
residue: all
	mkdir -p doc/runs
	{ echo "# make residue: signoff sim benches/records.toml residue --corner ss"; \
	  $(SIGNOFF) sim benches/records.toml residue --corner ss; \
	  grep -E "^(strobe|conversion)" build/signoff/records.sim.residue/spec/residue/ss/run.log; } > doc/runs/residue_ss.txt
	cat doc/runs/residue_ss.txt

startup:
	$(SIGNOFF) sim signoff/gist_sar.toml startup --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

test: all pytest ctrl-bench ctrl-reset
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
