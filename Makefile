PYTHON ?= python3
CONFIG := signoff/orx8.toml
CORNER ?= tt

.PHONY: all lane dco frontend test signoff ci pending plots clean

all: test

# ONE BENCH AT ONE CORNER
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

dco:
	signoff sim $(CONFIG) dco --corner $(CORNER)

frontend:
	signoff sim $(CONFIG) frontend --corner $(CORNER)

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: pending
	signoff run $(CONFIG)

ci: test signoff

# PLOTS
plots:
	$(PYTHON) channel/plot_loss.py

clean:
	rm -rf build
