# Crossings of the specification's ranges, outside CI: block benches and short column benches
CROSSINGS_CONFIG := crossings/column_crossings.toml
CROSSINGS_OUT := build/signoff/column_crossings
CROSSINGS_JOBS ?= 2

.PHONY: crossings

# signoff empties its folder first, so the log is kept beside it. The tables are printed even when
# a row fails, and the run's exit status is kept.
crossings: all venv
	@mkdir -p build
	$(ACTIVATE) && set -o pipefail && status=0; \
	signoff run -j $(CROSSINGS_JOBS) $(CROSSINGS_CONFIG) 2>&1 | tee build/column_crossings.signoff.log || status=$$?; \
	if [ -s $(CROSSINGS_OUT)/spec/table.md ] && [ -s $(CROSSINGS_OUT)/spec/values.csv ]; then \
		cat $(CROSSINGS_OUT)/spec/table.md; echo; column -s, -t < $(CROSSINGS_OUT)/spec/values.csv; \
	else echo "crossings: no table in $(CROSSINGS_OUT)/spec"; status=1; fi; \
	exit $$status
