# ----------------------------------------------------------------------
#  Makefile   library build, own checks and tests
# ----------------------------------------------------------------------

PYTHON  ?= python3
PROFILE ?= profiles/eol10y.toml
STAMP   := build/.installed

.PHONY: library check test install

library: $(STAMP)
	$(PYTHON) -m jiage.machine
	$(PYTHON) -m jiage.cli run $(PROFILE)
	$(PYTHON) -m jiage.verify.reference

check: $(STAMP)
	$(PYTHON) -m jiage.verify.groups
	$(PYTHON) -m jiage.verify.device_shift
	$(PYTHON) -m jiage.verify.aging_shift
	$(PYTHON) -m jiage.verify.second_method

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

install $(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $(STAMP)
