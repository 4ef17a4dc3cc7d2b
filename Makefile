# dogtap build and checks

PYTHON ?= python3
CORNERS := tt ss_cold ff_hot

.PHONY: all logic tables decks crossings mismatch switch sizes test signoff check clean

all: logic tables decks

# register and decode to sg13g2_stdcell netlists, the bias and buffer nodesets from
# follower sweeps, and the core nodesets of the benches that drive dogtap, where the
# core sits one level further down
logic:
	$(PYTHON) synth/synth.py
	mkdir -p build/benches
	$(PYTHON) benches/buffer_nodeset.py build/benches/buffer_nodeset.inc
	(grep -v '^\.include' benches/common/core_nodeset.inc; \
	    cat build/logic/dogtap_decode_nodeset.inc build/benches/buffer_nodeset.inc) \
	    | sed 's/v(xdut\./v(xdut.xcore./g' > build/benches/dogtap_nodeset.inc
	$(PYTHON) benches/tree_nodeset.py xdut build/benches/core_tree_nodeset.inc
	$(PYTHON) benches/tree_nodeset.py xdut.xcore build/benches/dogtap_tree_nodeset.inc

# level shifter power-up and hold decks, committed with their generator
decks:
	$(PYTHON) benches/levelshift_decks.py benches/levelshift_powerup.sp benches/levelshift_hold.sp

# gm/ID tables from the kit
tables:
	for corner in $(CORNERS); do $(PYTHON) sizing/gmid.py --corner $$corner || exit 1; done

# transmission-gate tables, about 10 minutes on one core
switch:
	$(PYTHON) sizing/switch.py

# sizes from the tables; size_string.py also writes the string and tree netlists
sizes: tables switch
	$(PYTHON) sizing/size_string.py
	$(PYTHON) sizing/size_buffer.py
	$(PYTHON) sizing/size_bias.py

# measurement tests, and the buffer netlists against their sizing script
test: tables
	$(PYTHON) tests/test_measure.py
	$(PYTHON) sizing/size_buffer.py --check

# every check of the sign-off tool
signoff: logic
	signoff run signoff/dogtap.toml

check: test signoff

clean:
	rm -rf build

# every bench at the crossings of crossings/dogtap.toml, outside CI
# The shifter benches draw mismatch only with samples, so they run two; accuracy runs ten.
# The longest benches go first, so that the jobs end together.
CROSSING_CORNERS := ss_cold_bcs ff_hot_low ss_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := levelshift_powerup accuracy function startup_slow settle startup current levelshift_hold \
    dnl stability noise margins op_codes rppd_unit
JOBS ?= 6
crossings: logic
	rm -rf build/crossings
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done \
	    | xargs -P $(JOBS) -n 2 sh -c 'case $$0 in levelshift_*) samples="--samples 2";; accuracy) samples="--samples 10";; *) samples="";; esac; \
	        signoff sim crossings/dogtap.toml $$0 --corner $$1 $$samples -j 1 --out build/crossings/$$0__$$1 \
	        > build/crossings/$$0__$$1.log 2>&1; echo "$$0 at $$1: exit $$?"'
	grep -h "^row " build/crossings/*.log

# the dnl bench's rows of mismatch/dogtap.toml at tt, outside CI
# The locked dnl and monotonic rows add one run without mismatch. The tables are printed
# before the run's exit status is passed on, so that a missed row still shows its figures.
SAMPLES ?= 30
mismatch: logic
	rm -rf build/mismatch
	signoff sim mismatch/dogtap.toml dnl --corner tt --samples $(SAMPLES) -j $(JOBS) --out build/mismatch; \
	    status=$$?; cat build/mismatch/spec/table.md build/mismatch/spec/values.csv && exit $$status
