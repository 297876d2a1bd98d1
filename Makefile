CORNER ?= tt
CONFIG := signoff/tokstop.toml
BENCHES := ac noise clamp walk offset power startup echo
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: $(BENCHES) test check layout

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# drawn core, before signoff run
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

test:
	python3 -m pytest -q

# tests, then every configuration whole; the last line counts both
check:
	@passed=0; failed=0; start=$$(date +%s); \
	if python3 -m pytest -q; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	for config in $(CONFIGS); do \
	  if signoff run $$config; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	echo "wall time: $$(( $$(date +%s) - start )) s"; \
	echo "check: $$passed passed, $$failed failed"; \
	test $$failed -eq 0
