# dogtap build and checks

PYTHON ?= python3
CORNERS := tt ss_cold ff_hot

.PHONY: all tables logic sizes test check signoff pending clean

all: logic tables

# gm/ID and switch tables from the kit
tables:
	for corner in $(CORNERS); do $(PYTHON) sizing/gmid.py --corner $$corner || exit 1; done
	$(PYTHON) sizing/switch.py

# register and decode to sg13g2_stdcell netlists
logic:
	$(PYTHON) synth/synth.py

# sizes that the netlists carry, from the tables
sizes: tables
	$(PYTHON) sizing/size_string.py
	$(PYTHON) sizing/size_buffer.py
	$(PYTHON) sizing/size_bias.py

# measurement tests
test:
	$(PYTHON) tests/test_measure.py

# every check of the sign-off tool
signoff: logic
	signoff run signoff/dogtap.toml

check: test signoff

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
