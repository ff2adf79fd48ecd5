PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
KIT ?= sky130

.PHONY: all setup tables layout signoff test clean

all: tables signoff

setup: $(BIN)/front-match

$(BIN)/front-match: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

tables: setup
	$(BIN)/front-match tables --kit $(KIT)

layout: setup
	$(BIN)/front-match layout --kit $(KIT)

signoff: layout
	$(BIN)/front-match signoff --kit $(KIT)

test: setup
	$(BIN)/python -m pytest -q

clean:
	rm -rf build
