CORNER ?= typ
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)
BENCHES := loop model dco isf spur swing_det tdc refbuf pfd divider bias logic
CROSSING_BENCHES := dco isf swing_det tdc refbuf pfd divider bias

.PHONY: all setup cold loop swaps crossings test unit signoff pending plots layout layout-plot clean $(BENCHES)

all: cold

# PYTHON PACKAGES
# The simulators, the kit and signoff come with the machine image.
setup:
	python3 -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

# MODEL COLD START, TYPICAL CORNER
# Band search to lock in the loop model, from two DCO runs at the corner's temperature. The
# bench's own log decides, because no row reads the quick figures.
cold: layout
	python3 model/quick.py build/cold

# CLOSED LOOP ON TRANSISTORS AT ONE CORNER
# With the transistor step run, which CI leaves out for its cost: about two hours at typical.
# The step run outlasts the loop bench's 60-minute time-out, which CI's run without it keeps, so
# this target runs it from a configuration that includes the project's and raises the patience.
loop: layout
	mkdir -p build
	printf 'include = "signoff/pll.toml"\npatience = 4\n' > build/loop_step.toml
	LOOP_STEP_RUN=1 signoff sim build/loop_step.toml loop --corner $(CORNER) -j 1 --out build/loop_$(CORNER)

# ONE BENCH AT ONE CORNER
$(filter-out loop,$(BENCHES)): layout
	signoff sim signoff/pll.toml $@ --corner $(CORNER) --out build/$@_$(CORNER)

# CROSSINGS, OUTSIDE CI
# Each block's shortest bench at slow and cold, and at fast and hot at the low supply. The logs
# stay in build/crossings, failures too.
crossings: layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/pll.toml $$bench --corner slow --at temp=-40 -j 1 \
	    --out build/crossings/$${bench}_slow_cold > build/crossings/$${bench}_slow_cold.log 2>&1; \
	  echo "$$bench slow_cold exit $$?"; \
	  signoff sim signoff/pll.toml $$bench --corner fast --at temp=125 --at vdd=1.14 -j 1 \
	    --out build/crossings/$${bench}_fast_hot > build/crossings/$${bench}_fast_hot.log 2>&1; \
	  echo "$$bench fast_hot exit $$?"; \
	done

# BLOCK SWAPS INTO THE BEHAVIOURAL LOOP, TYPICAL CORNER
# Stage N has the first N blocks on transistors; stage 5 takes about an hour of one thread.
swaps:
	@for stage in 0 1 2 3 4 5; do \
	  python3 benches/loop_swap.py $$stage build/swaps/stage$$stage || exit 1; \
	done

# UNIT TESTS AND SIGN-OFF
test: unit signoff

unit:
	python3 -m pytest -q tests

# The drawn line's configuration (DRC, LVS, its fault and one run at slow) runs on one thread
# beside pll.toml, whose benches take every core: it ends within about six minutes, and a core
# kept for it stood idle for the rest of an hour and a half.
signoff: pending layout
	@mkdir -p build
	@signoff run signoff/tdc_line.toml -j 1 > build/signoff_tdc_line.log 2>&1 & drawn=$$!; \
	echo "== signoff run signoff/pll.toml"; \
	signoff run signoff/pll.toml -j $(JOBS); pll=$$?; \
	wait $$drawn; line=$$?; \
	echo "== signoff run signoff/tdc_line.toml (run beside pll.toml)"; \
	cat build/signoff_tdc_line.log; \
	test $$pll -eq 0 && test $$line -eq 0

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# PLOTS FOR THE DOCUMENTS
# RUNS=build/signoff draws them from runs already made, for example by make test.
plots:
	python3 doc/plots.py $(RUNS)

# TDC LINE LAYOUT
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tdc_line.py

layout-plot: layout
	$(PYTHON_EXE) doc/layout_plot.py build/gds/tdc_line.gds doc/tdc_line_layout.png

clean:
	rm -rf build
