PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
CONFIG := signoff/fellowphase.toml

.PHONY: all venv model test loop loop-full settle ring blocks signoff pending plots clean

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

loop: settle

settle: all
	SIGNOFF_CORNER=$(CORNER) $(PY) benches/settle.py

# whole transistor core for 1 us, about three CPU hours at tt
loop-full: all
	SIGNOFF_CORNER=$(CORNER) $(PY) benches/loop.py

ring: all
	SIGNOFF_CORNER=$(CORNER) $(PY) benches/ring.py

signoff: all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

plots: all
	$(PY) doc/plots/make_plots.py

clean:
	rm -rf build
