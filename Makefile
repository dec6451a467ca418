# iresclk: the main job, the tests and the longer sweeps.
#   make         the closed loop at typical from a preset code one step off, with its lock plot
#   make test    pytest, then `signoff run` on every configuration in signoff/
#   make tables  the gm/ID and delay tables in docs/tables/
#   make layout  the drawn bank, build/layout/cap_bank.gds (gdstk)
#   make pex     the drawn bank extracted (signoff extract) and its parallel instances merged,
#                build/layout/cap_bank_pex.spice, which signoff/iresclk.toml simulates
#   make flow    the logic through the kit's stock OpenROAD flow and its own sign-off
#                (flow/run.py, the bench `flow`), with the routed logic's plot
#   make logic-current  the routed logic's supply current in the locked state,
#                flow/logic_current_tt.csv, from the run folder of `make flow`
#   make startup the oscillator core's start-up margin at every corner (AC and .op,
#                docs/results/qosc_margin.md), then its start-ups from rest under mismatch
#                (20 fixed seeds, bank codes 0, 16 and 31, docs/results/startup_CORNER.md;
#                at slow once more with the tanks' other loads, startup_slow_loads.md);
#                a longer sweep, not part of `make test`
#   make quadrature-sweep  the quadrature error against detuning across the lock range at tt,
#                both modes (benches/quadrature_sweep.py), docs/results/quadrature_detuning_tt.md
#                and docs/plots/quadrature_detuning_tt.png
#   make div-margin  the divider chains' failing input frequency at every corner, by bisection
#                (benches/blocks/div_margin.py), build/div_margin/margin.json
PYTHON ?= python3
export MPLBACKEND = Agg
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all lock test pytest signoff tables layout pex flow logic-current startup div-margin quadrature-sweep clean deps

all: lock

# the Python packages the benches, model and tests import, pinned in requirements.txt
deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

lock: pex
	IRESCLK_CORNER=tt $(PYTHON) benches/lock.py --preset -1 --workdir build/lock_tt --plot docs/plots/lock_tt.png

test: pytest pex signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

# SIGNOFF OPEN (everything that fails is on signoff/pending) exits 0; FAIL exits 1, ERROR 2.
# No configuration found is a failure, not a pass.
signoff: pex
	@test -n "$(CONFIGS)" || { echo "make signoff: no configuration in signoff/" >&2; exit 1; }
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

tables: deps
	$(PYTHON) benches/tables/sweep.py

# the drawn cap_bank (signoff/cap_bank.toml reads it); --plot also redraws docs/plots/cap_bank_layout.png
layout: deps
	$(PYTHON) layout/cap_bank.py

# signoff's capacitance-only extraction of the drawn bank (it checks LVS first), then
# layout/pex_merge.py: exactly parallel instances as one with m, so that the IP's benches
# simulate as many devices as the schematic has
pex: layout
	signoff extract signoff/cap_bank.toml cap_bank
	$(PYTHON) layout/pex_merge.py build/extracted/cap_bank.spice build/layout/cap_bank_pex.spice

# the routed logic in build/flow; --plot redraws docs/plots/logic_layout.png from its GDS
flow: deps
	$(PYTHON) flow/run.py --workdir build/flow --cores 4 --plot docs/plots/logic_layout.png

# the lock bench's load model of the logic (flow/logic_current.py), from build/flow
logic-current: deps
	$(PYTHON) flow/logic_current.py --flow build/flow --out flow/logic_current_tt.csv

# the start-up sweep: one ngspice process at a time; every corner runs even when one has a
# failed start, and the target fails after the last if any did
STARTUP_CORNERS ?= slow tt fast
STARTUP_SEEDS ?= 20
startup: pex deps
	$(PYTHON) benches/blocks/qosc_margin.py --corner tt slow fast --out docs/results/qosc_margin.md
	@rc=0; for c in $(STARTUP_CORNERS); do \
	  $(PYTHON) benches/startup.py --corner $$c --seeds $(STARTUP_SEEDS) --workdir build/startup --out docs/results || rc=1; \
	done; \
	$(PYTHON) benches/startup.py --corner slow --loads --seeds $(STARTUP_SEEDS) --workdir build/startup --out docs/results || rc=1; \
	exit $$rc

# the divider chains' frequency margin: one ngspice run at a time, a longer sweep than CI's
# (the results page "Divider chains: margin, counts, current", section "Frequency margin by
# bisection", gives its cost)
div-margin: deps
	$(PYTHON) benches/blocks/div_margin.py --workdir build/div_margin

# the quadrature bench's deck across the lock range in both modes: one ngspice process a job
quadrature-sweep: pex deps
	$(PYTHON) benches/quadrature_sweep.py --corner tt --jobs 8 --workdir build/quadrature_sweep \
	  --out docs/results/quadrature_detuning_tt.md --plot docs/plots/quadrature_detuning_tt.png

clean:
	rm -rf build
