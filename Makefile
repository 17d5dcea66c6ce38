CORNER ?= typ
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := dco isf spur refbuf pfd divider bias loop

.PHONY: all loop test unit signoff pending plots clean $(BENCHES)

all: loop

# CLOSED LOOP AT ONE CORNER
loop:
	signoff sim signoff/pll.toml loop --corner $(CORNER)

# ONE BENCH AT ONE CORNER
$(filter-out loop,$(BENCHES)):
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# UNIT TESTS AND SIGN-OFF
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff: pending
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# PLOTS FOR THE DOCUMENTS
# RUNS=build/signoff draws them from runs already made, for example by make test.
plots:
	python3 doc/plots.py $(RUNS)

clean:
	rm -rf build
