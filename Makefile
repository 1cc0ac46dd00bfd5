PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test function pytest signoff crossings clean docs

function:
	signoff sim signoff/tia.toml func --corner tt

# every configuration runs even when one fails, and the pending list is always printed
test: pytest
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# crossed corners that the specification's ranges allow, outside CI and the pending list
crossings:
	signoff run benches/crossings.toml -j 3

clean:
	rm -rf build

# plots and the README's results table from the last signoff run; LABEL names that run
docs:
	@test -n "$(LABEL)" || { echo 'make docs LABEL="..." names the run'; exit 1; }
	$(PYTHON) doc/plots.py "$(LABEL)"
	$(PYTHON) doc/results.py tia "$(LABEL)"
	$(PYTHON) doc/review_figures.py "$(LABEL)"
