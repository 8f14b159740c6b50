PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
CONFIG := signoff/fellowphase.toml

.PHONY: all venv model test loop loop-full settle cycles ring bench noise-check coldstart-long logic signoff pending plots clean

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

# any other bench, for example make bench NAME=supply CORNER=ss
bench: all
	SIGNOFF_CORNER=$(CORNER) $(PY) benches/$(NAME).py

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

# the closed trim loop on transistors over the duty bench's 20 seeds, or over SEEDS=401,402 and so on
duty-loop: all
	SIGNOFF_CORNER=$(CORNER) DUTY_SEEDS=$(SEEDS) $(PY) benches/duty_loop.py

signoff: all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

plots: all
	$(PY) doc/plots/make_plots.py

clean:
	rm -rf build
