CORNER ?= tt
CONFIG := signoff/tokstop.toml
BENCHES := ac noise clamp walk offset power startup ready echo weak_echo echo_pair bump bump_pair background light_step model model_tia
DRAWN := comparator threshold_dac
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: $(BENCHES) test check layout extracted crossings datasheet matplotlib model-walk walk-temperature

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# drawn core, before signoff run
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# magic writes a device a finger; the channel simulates the merged copy
extracted: layout
	signoff extract signoff/core.toml $(DRAWN)
	for cell in $(DRAWN); do \
	  python3 layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

# the model at 116 amplitudes at -40, 27 and 85 C, each from its own block simulations at tt
model-walk: extracted
	signoff sim benches/model_walk.toml model_walk --corner tt

# the walk bench at tt process at 27, -40 and 85 C with every check echo, the 27 C tables applied to all
# three, and the model's stop1 against each (make -j3 walk-temperature)
WALK_TEMPERATURES := 27 -40 85
MODEL_WALK := build/signoff/model_walk.sim.model_walk
MODEL_TABLE := $(MODEL_WALK)/spec/model_walk/tt/model_walk_table.txt

walk-temperature: $(addprefix walk-temperature-,$(WALK_TEMPERATURES)) $(MODEL_TABLE)
	python3 -m measure.walk_temperature --model $(MODEL_TABLE) --out build/walk-temperature/residual.txt \
	  $(foreach temp,$(WALK_TEMPERATURES),build/walk-temperature/$(temp)/spec/walk/tt_*)

walk-temperature-%: extracted
	rm -rf build/walk-temperature/$*
	signoff sim signoff/tokstop.toml walk --corner tt --at temp=$* --at allchecks=1 --out build/walk-temperature/$*

test:
	python3 -m pytest -q

# crossed corners, once outside ci (make -j7 crossings): each block's bench, the short channel benches and background
CROSSINGS := ss_cold_hv ff_hot_lv ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES := tia_block postamp_block bias_block comparator_block ac clamp startup ready background

crossings: $(addprefix crossings-,$(CROSSING_BENCHES))

crossings-%: extracted
	rm -f build/crossings-$*.log; status=0; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $* --corner $$corner >> build/crossings-$*.log 2>&1 || status=1; \
	done; exit $$status

# drawn core, tests, then every configuration whole; the last line counts them
check:
	@passed=0; failed=0; start=$$(date +%s); \
	if $(MAKE) --no-print-directory extracted; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	if python3 -m pytest -q; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	for config in $(CONFIGS); do \
	  if signoff run $$config; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	echo "wall time: $$(( $$(date +%s) - start )) s"; \
	times > build/cpu_time.txt; echo "cpu time, user and system, of every run: $$(tail -n 1 build/cpu_time.txt)"; \
	echo "check: $$passed passed, $$failed failed"; \
	test $$failed -eq 0

# datasheet and plots from whole sign-off runs, each run made only when its report is missing
build/signoff/%/report.json:
	$(MAKE) --no-print-directory extracted
	signoff run signoff/$*.toml

matplotlib:
	@python3 -c "import matplotlib" 2>/dev/null || { echo "make datasheet needs matplotlib (python3 -m pip install matplotlib)"; exit 1; }

$(MODEL_TABLE):
	$(MAKE) --no-print-directory model-walk

datasheet: matplotlib build/signoff/tokstop/report.json build/signoff/core/report.json build/signoff/crossings/report.json \
		$(MODEL_TABLE)
	for plot in zt noise offset; do python3 doc/plot_$$plot.py build/signoff/tokstop || exit 1; done
	python3 doc/plot_residual_temp.py $(MODEL_WALK)
	python3 doc/plot_walk.py build/signoff/tokstop/spec/walk/tt
	python3 doc/datasheet.py build/signoff/tokstop build/signoff/core build/signoff/crossings --model-walk $(MODEL_WALK)
