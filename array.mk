# The array's generated netlists: the columns beyond the simulated eight as one bundle of kit
# devices, typed from the extracted comparator and the bench pixel by scripts/bundle_netlist.py
ARRAY_BUNDLE := 504

.PHONY: array

array: build/array/comparator_bundle.spice build/array/bench_pixel_bundle.spice build/array/comparator_bundle512.spice \
	build/array/comparator_bundle7.spice build/array/bench_pixel_bundle7.spice array-logic array-logic-synth

# the same capacitance-only extraction that the sign-off simulates
build/extracted/comparator.spice: build/gds/comparator.gds build/netlist/comparator.spice
	signoff extract signoff/comparator.toml
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

build/array/comparator_bundle.spice: build/extracted/comparator.spice scripts/bundle_netlist.py
	@mkdir -p $(@D)
	python3 scripts/bundle_netlist.py $< comparator $(ARRAY_BUNDLE) $@

build/array/bench_pixel_bundle.spice: benches/bench_pixel.inc scripts/bundle_netlist.py
	@mkdir -p $(@D)
	python3 scripts/bundle_netlist.py $< bench_pixel $(ARRAY_BUNDLE) $@

# the bundle at seven, for its check against seven simulated columns
build/array/comparator_bundle7.spice: build/extracted/comparator.spice scripts/bundle_netlist.py
	@mkdir -p $(@D)
	python3 scripts/bundle_netlist.py $< comparator 7 $@ --name comparator_bundle7

build/array/bench_pixel_bundle7.spice: benches/bench_pixel.inc scripts/bundle_netlist.py
	@mkdir -p $(@D)
	python3 scripts/bundle_netlist.py $< bench_pixel 7 $@ --name bench_pixel_bundle7

# the bundle at 512, the whole array's columns on the shared line (row_noise, buffer_loop)
build/array/comparator_bundle512.spice: build/extracted/comparator.spice scripts/bundle_netlist.py
	@mkdir -p $(@D)
	python3 scripts/bundle_netlist.py $< comparator 512 $@ --name comparator_bundle512

# the bundle's check against seven simulated columns, outside CI; recorded in doc/array-bundle.md
.PHONY: bundle-check
bundle-check: all venv
	$(ACTIVATE) && signoff sim checks/bundle_check.toml bundle_check --corner tt --out build/signoff/bundle_check

# the array at the typical corner: codes of two rows at the eightfold ramp, read from the bus
.PHONY: array-sim
array-sim: all venv
	$(ACTIVATE) && signoff sim signoff/array.toml array_x8 --corner tt
