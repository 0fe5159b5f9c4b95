# Crossings of the specification's ranges, outside CI

CROSSINGS_CONFIG = crossings/crossings.toml
CROSSINGS_CORNERS = sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_low,ss_cold_high,ss_rc_low,ff_rc_high
CROSSINGS_BENCHES = transfer rout ac loop thd testgain startup reset
CROSSINGS_CORES ?= 4
CROSSINGS_COMMAND = $(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0 -j $(CROSSINGS_CORES) --out build/crossings

.PHONY: crossings
# The record is written whatever signoff's verdict (it exits 1 when a row misses), and
# the target then exits with signoff's status.
crossings: logic layout python-packages
	@mkdir -p build && rm -rf build/crossings
	commit="$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes')"; \
	status=0; $(CROSSINGS_COMMAND) > build/crossings.log 2>&1 || status=$$?; \
	  $(PYTHON) scripts/crossings_record.py build/crossings/spec doc/crossings.md \
	    --command "$(CROSSINGS_COMMAND)" --commit "$$commit" --status $$status --log build/crossings.log && exit $$status
