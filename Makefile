# fro: five-phase feed-forward ring VCO on SG13G2

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup tables size run check test signoff pending plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT has no ihp-sg13g2" >&2; exit 1; }

tables: setup
	$(PYTHON) design/tables.py

size: setup
	$(PYTHON) design/size.py

# the whole circuit at typical: start-up, tuning staircase and power, figures printed
run: setup
	signoff sim signoff/fro.toml startup --corner tt
	signoff sim signoff/fro.toml tune --corner tt
	signoff sim signoff/fro.toml power --corner tt

test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration, whole; the verdict is the last line of each run
signoff: setup
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff

plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
