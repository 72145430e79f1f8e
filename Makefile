# ---------------------------------------------------------------------------
# Makefile: environment, library build and tests
# ---------------------------------------------------------------------------

PYTHON ?= /usr/bin/python3.11
VENV   := .venv
PY     := $(VENV)/bin/python

.PHONY: all venv build views test signoff upset-range clean

all: build

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

build: venv
	$(PY) -m padring.build

# renew the committed CDL and LEF views after a change of the generator
views: venv
	$(PY) -m padring.build --views

# the tests under tests/figures compare the sign-off's bench figures with
# second simulations, so they run after it
test: build
	$(PY) -m pytest -q tests --ignore=tests/figures
	$(MAKE) signoff
	$(PY) -m pytest -q tests/figures

signoff:
	signoff run signoff/padring.toml

# the upset study's single-node strikes up to 10 pC, for the datasheet;
# outside CI, one corner a run
CORNER ?= ss
upset-range: build
	signoff extract signoff/padring.toml rhio_inout_16ma
	signoff sim signoff/upset_range.toml inout_16ma_upset_range --corner $(CORNER)

clean:
	rm -rf build
