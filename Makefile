PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
KIT ?= sky130

.PHONY: all setup layout signoff test clean

all: signoff

setup: $(BIN)/front-match

$(BIN)/front-match: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

layout: setup
	$(BIN)/front-match layout --kit $(KIT)

signoff: layout
	$(BIN)/front-match signoff --kit $(KIT)

test: setup
	$(BIN)/python -m pytest -q

clean:
	rm -rf build
