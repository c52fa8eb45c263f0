CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup irr check test signoff crossings

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# acceptance bench at typical
irr: setup
	signoff sim signoff/okefa.toml irr --corner tt --samples 0

# tests, then sign-off of every configuration
check: setup test signoff

test:
	python3 -m pytest -q tests

signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# every block's shortest bench at the crossings of the ranges, outside CI
crossings: setup
	benches/crossings.sh > doc/crossings.md
