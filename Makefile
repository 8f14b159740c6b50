PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
CONFIG := signoff/fellowphase.toml

.PHONY: all venv model test loop loop-full settle cycles ring bench noise-check coldstart-long logic flow signoff pending cpu plots clean

all: venv model

venv: $(VENV)/.stamp

$(VENV)/.stamp: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

model: build/model/vco.osdi

build/model/vco.osdi: model/vco.va
	mkdir -p build/model
	openvaf $< -o $@

test: venv
	$(PY) -m pytest tests -q

# the two runs of the lock rows side by side, with progress on stderr and the figures of both
# printed once both have ended
loop: all
	mkdir -p build/loop
	SIGNOFF_CORNER=$(CORNER) $(PY) benches/settle.py > build/loop/settle_$(CORNER).txt & settle=$$!; \
	SIGNOFF_CORNER=$(CORNER) $(PY) benches/cycles.py > build/loop/cycles_$(CORNER).txt & cycles=$$!; \
	wait $$settle; settle_status=$$?; wait $$cycles; cycles_status=$$?; \
	sed 's/^/settle./' build/loop/settle_$(CORNER).txt; sed 's/^/cycles./' build/loop/cycles_$(CORNER).txt; \
	test $$settle_status -eq 0 && test $$cycles_status -eq 0

settle: all
	SIGNOFF_CORNER=$(CORNER) $(PY) benches/settle.py

cycles: all
	SIGNOFF_CORNER=$(CORNER) $(PY) benches/cycles.py

# any other bench, for example make bench NAME=supply CORNER=ss; a script that serves several
# benches takes the part in ARGS, for example make bench NAME=ring_mismatch ARGS=low
bench: all
	SIGNOFF_CORNER=$(CORNER) $(PY) benches/$(NAME).py $(ARGS)

# whole transistor core for 1 us, about three CPU hours at tt
loop-full: all
	SIGNOFF_CORNER=$(CORNER) $(PY) benches/loop.py

ring: all
	SIGNOFF_CORNER=$(CORNER) $(PY) benches/ring.py

# seeded transient against the ring's noise estimate, at tt only, about 20 CPU minutes
noise-check: all
	SIGNOFF_CORNER=tt $(PY) benches/noise_check.py

# cold start with the logic on the fitted model until the load-bias hold has settled, about five CPU minutes
coldstart-long: all
	SIGNOFF_CORNER=$(CORNER) $(PY) benches/coldstart_long.py

# Verilator self-checking bench and the Icarus reset test of the logic
logic: all
	$(PY) benches/logic.py

# the logic through synthesis, placement and routing on ASAP7, about 7 minutes on two cores
flow: venv
	$(PY) benches/flow.py

# the closed trim loop on transistors over the duty bench's 20 seeds, or over SEEDS=401,402 and so on
duty-loop: all
	SIGNOFF_CORNER=$(CORNER) DUTY_SEEDS=$(SEEDS) $(PY) benches/duty_loop.py

signoff: all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# the CPU table of README and datasheet from the bench logs of a whole sign-off run, by default the
# last make signoff; COMMIT names the commit of that run
CPU_RUN ?= build/signoff/fellowphase
COMMIT ?= $(shell git describe --always --dirty)
cpu: venv
	$(PY) doc/tables.py cpu $(CPU_RUN) --commit $(COMMIT)

plots: all
	$(PY) doc/plots/make_plots.py

.PHONY: wires crossings

JOBS ?= 4

# every corner bench with each local net at 0.3 fF, tabulated against a sign-off run of the same
# commit at 0.15 fF, about six CPU hours
WIRE_BENCHES := ring ring_mismatch ring_mismatch_low ring_mismatch_release duty iq band_drift settle cycles model loop_gain pfd cp divn trim d2c div2iq \
                dutydet vi_step supply standby startup
WIRE_BASE ?= build/signoff/fellowphase
WIRE_BASE_COMMAND ?= signoff run $(CONFIG)
wire_command = signoff sim $(CONFIG) $(WIRE_BENCHES) --corner tt,ss,ff --at cwire=0.3e-15 -j $(JOBS) --out build/wires

wires: all
	@test -f $(WIRE_BASE)/spec/values.csv || { echo "wires: no base figures in $(WIRE_BASE)/spec/values.csv;" \
	  "run make signoff on this commit first, or set WIRE_BASE to the folder of such a run" >&2; exit 1; }
	@commit=$$(git describe --always --dirty); status=0; \
	echo '$(wire_command)'; $(wire_command) || status=1; \
	printf 'commit %s\ncommand %s\n' "$$commit" '$(wire_command)' > build/wires/run.txt; \
	$(PY) doc/tables.py wires $(WIRE_BASE) build/wires --base-commit "$$commit" \
	  --base-command '$(WIRE_BASE_COMMAND)' || status=1; \
	exit $$status

# each block's shortest bench once at the crossed corners of the specification's ranges, about
# an hour of CPU time
CROSSINGS := ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSSING_BENCHES := pfd cp vi_step ring d2c div2iq divn trim dutydet
CROSSING_ss_cold := --corner ss --at temp=-40
CROSSING_ff_hot_low := --corner ff --at temp=125 --at vdd=0.665
CROSSING_ss_rc_low := --corner ss --at rscale=0.8 --at cscale=0.8
CROSSING_ff_rc_high := --corner ff --at rscale=1.2 --at cscale=1.2
# ten cycles of the transistor core cost about 8 CPU minutes, so they run where supply and temperature cross
CROSSING_CYCLES := ss_cold ff_hot_low
crossing_command = signoff sim $(CONFIG) $(CROSSING_BENCHES) $(if $(filter $(1),$(CROSSING_CYCLES)),cycles) \
                   $(CROSSING_$(1)) -j $(JOBS) --out build/crossings/$(1)

# a crossing that misses a row still leaves its figures, so every crossing runs and the table is
# written before the target fails
crossings: all
	@commit=$$(git describe --always --dirty); status=0; \
	$(foreach name,$(CROSSINGS),echo '$(strip $(call crossing_command,$(name)))'; \
	  $(call crossing_command,$(name)) || status=1; \
	  printf 'commit %s\ncommand %s\n' "$$commit" '$(strip $(call crossing_command,$(name)))' \
	    > build/crossings/$(name)/run.txt;) \
	$(PY) doc/tables.py crossings $(addprefix build/crossings/,$(CROSSINGS)) || status=1; \
	exit $$status

clean:
	rm -rf build
