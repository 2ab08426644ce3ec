# Model of errors and noise: single runs, and records outside sign-off kept in doc/runs

.PHONY: model agree r5 mismatch-sweep datasheet-plots

model: all
	$(SIGNOFF) sim signoff/gist_sar.toml model --corner tt

agree: all
	$(SIGNOFF) sim signoff/gist_sar.toml agree --corner tt

# design review R5: the whole converter at ff at 63.75 and 192.25 LSB, and the model's Ctop sweep at ff
r5: all
	mkdir -p doc/runs
	{ echo "# make r5: signoff sim benches/model_records.toml r5_residue --corner ff, then r5_model"; \
	  $(SIGNOFF) sim benches/model_records.toml r5_residue --corner ff; \
	  grep -E "^(strobe|conversion)" build/signoff/model_records.sim.r5_residue/spec/r5_residue/ff/run.log; \
	  $(SIGNOFF) sim benches/model_records.toml r5_model --corner ff; \
	  cat build/signoff/model_records.sim.r5_model/spec/r5_model/ff/command.log; } > doc/runs/r5_ctop_ff.txt
	cat doc/runs/r5_ctop_ff.txt

# missing codes of both searches against unit mismatch, and the switching energy, at tt
mismatch-sweep: all
	mkdir -p doc/runs
	{ echo "# make mismatch-sweep: signoff sim benches/model_records.toml mismatch_sweep --corner tt"; \
	  $(SIGNOFF) sim benches/model_records.toml mismatch_sweep --corner tt; \
	  cat build/signoff/model_records.sim.mismatch_sweep/spec/mismatch_sweep/tt/command.log; } > doc/runs/mismatch_sweep_tt.txt
	cat doc/runs/mismatch_sweep_tt.txt

# the datasheet's plots in doc/plots, from the model, wake and power benches at tt
datasheet-plots: all
	$(SIGNOFF) sim signoff/gist_sar.toml model --corner tt
	$(SIGNOFF) sim signoff/gist_sar.toml wake --corner tt
	$(SIGNOFF) sim signoff/gist_sar.toml power --corner tt
	$(PYTHON) tools/datasheet_plots.py --model build/signoff/gist_sar.sim.model/spec/model/tt/typical.npz \
		--wake build/signoff/gist_sar.sim.wake/spec/wake/tt --power build/signoff/gist_sar.sim.power/spec/power/tt/run.log
