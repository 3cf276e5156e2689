PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test extractors signoff pending tap lock

test: extractors signoff pending

extractors:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

tap:
	signoff sim signoff/tubular_tap.toml tap --corner tt

lock:
	rsync -rl --exclude pending ../shared/lock/ .
