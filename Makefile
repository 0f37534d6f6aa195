# ----------------------------------------------------------------------
# Makefile   Layouts, netlists, sign-off runs and tests
# ----------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
# python3 may be another version than the 3.11 that the project pins
BASE    ?= $(shell command -v python3.11 || command -v python3)
# The sources are read from src/ so that a patched copy of the tree runs
# its own code and not the one the venv was installed from.
RUN     := PYTHONPATH=src $(PYTHON)
SIGNOFF ?= signoff

.PHONY: all gds benches signoff screen test check-guardring clean

all: signoff

# ----------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------

$(VENV)/installed: pyproject.toml
	@$(BASE) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || { \
	    echo "make: $(BASE) is Python $$($(BASE) -c 'import platform; print(platform.python_version())'), and the project needs 3.11"; \
	    exit 1; }
	$(BASE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ----------------------------------------------------------------------
# Layouts and netlists
# ----------------------------------------------------------------------

gds: $(VENV)/installed
	$(RUN) -m farpaircells.build --gds build/gds --spice cells

benches: $(VENV)/installed
	$(RUN) -m farpaircells.benches.decks benches

check-guardring: $(VENV)/installed
	$(RUN) -m farpaircells.checks.guardring build/gds/diffpair_*.gds build/gds/neutcap_*.gds \
	    build/gds/guardring_*.gds build/gds/cascmirror_n*.gds build/gds/cgm_bias.gds \
	    build/gds/lna.gds

# ----------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------

define screen-run
	$(SIGNOFF) run signoff/neutcap_screen.toml
	$(RUN) -m farpaircells.study.neutcap_screen report
endef

signoff: gds
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/lna.toml
	$(screen-run)

screen: gds
	$(screen-run)

test: $(VENV)/installed
	$(RUN) -m pytest -q

clean:
	rm -rf build
