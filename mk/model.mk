# behavioural model: compiled model and the THD-against-amplitude record

MODEL_BUILD ?= build/model
MODEL_FITS = build/model_fit
MODEL_CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot
MODEL_FIT_COMMAND = $(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 -j 2 --out $(MODEL_FITS)

.PHONY: model thd-amplitude
model: $(MODEL_BUILD)/ragexc.osdi

$(MODEL_BUILD)/ragexc.osdi: model/ragexc.va
	@mkdir -p $(@D)
	openvaf $< -o $@.partial
	@mv $@.partial $@

# The fits come from the model bench at each corner. signoff exits 1 when a row misses
# there, and the sweep still runs on every fit it left; a corner without one fails it.
thd-amplitude: model python-packages
	@mkdir -p build && rm -rf $(MODEL_FITS) $(MODEL_BUILD)/thd_amplitude
	commit="$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes')"; \
	$(MODEL_FIT_COMMAND) > build/model_fit.log 2>&1 || echo "thd-amplitude: signoff sim exited $$? (build/model_fit.log)"; \
	$(PYTHON) scripts/thd_amplitude.py --fits $(MODEL_FITS) --osdi $(MODEL_BUILD)/ragexc.osdi \
	  --work $(MODEL_BUILD)/thd_amplitude --record doc/thd_amplitude.md --picture doc/thd_amplitude.png \
	  --command "make thd-amplitude" --commit "$$commit"
