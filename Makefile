CORNER ?= typ
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := dco isf spur refbuf pfd divider bias loop

.PHONY: all loop swaps test unit signoff pending plots clean $(BENCHES)

all: loop

# CLOSED LOOP AT ONE CORNER
loop:
	signoff sim signoff/pll.toml loop --corner $(CORNER)

# BLOCK SWAPS INTO THE BEHAVIOURAL LOOP, TYPICAL CORNER
# Stage N has the first N blocks on transistors; stage 5 takes about an hour of one thread.
swaps:
	@for stage in 0 1 2 3 4 5; do \
	  python3 benches/loop_swap.py $$stage build/swaps/stage$$stage || exit 1; \
	done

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
