RTL := rtl/rivel_pkg.sv rtl/rivel_table.sv rtl/rivel_ctrl.sv
IVERILOG := iverilog -g2012
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
GDS := $(addprefix build/gds/,delay_element.gds control_element.gds dcdl.gds)
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

CROSSINGS := ss_high_cold ff_low_hot sf_low_hot fs_high_cold
CROSSING_BENCHES := phase pwm calibration line chain
CORNERS := tt ss_cold ss_hot ff_cold
JOBS ?= 8

.PHONY: all check signoff test pwm logic flow chain crossings first-pulse model-corners pending clean

all: build/rivel_cosim.vvp $(GDS)

build:
	mkdir -p build

build/rivel_cosim.vvp: $(RTL) benches/rivel_cosim.sv | build
	$(IVERILOG) -o $@ $^

$(GDS) &: layout/dcdl.py
	$(PYTHON_EXE) layout/dcdl.py build/gds

check: all
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, printed whole in turn
signoff: all
	@mkdir -p build/logs; rm -f build/logs/signoff-*.rc; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.rc ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/signoff-$$name.log; \
	  [ "$$(cat build/logs/signoff-$$name.rc 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: check signoff

pwm: all
	signoff sim signoff/rivel.toml pwm --corner tt

# the logic around the real-number model in Icarus, with its reset test
logic:
	signoff sim signoff/rivel.toml logic

# the logic through the kit's OpenROAD flow, routed and timed at its slow and fast corners
flow:
	flow/run.sh build/flow

# every ordered pair of fine codes at every corner, outside CI
chain: all
	RIVEL_CHAIN=full signoff sim signoff/rivel.toml chain > build/chain.log 2>&1; \
	  status=$$?; cat build/chain.log; exit $$status

# the crossings of the supply, temperature and process ranges, outside CI
crossings: all
	$(MAKE) -k -j$(JOBS) $(foreach bench,$(CROSSING_BENCHES),$(addprefix crossing-$(bench)-,$(CROSSINGS)))

crossing-%:
	signoff sim records/rivel.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) --samples 0 \
	  -D corner=$(word 2,$(subst -, ,$*)) > build/crossing-$*.log 2>&1; \
	  status=$$?; cat build/crossing-$*.log; exit $$status

# the whole circuit from enable through a calibration to its first two pulses, at every corner, outside CI
first-pulse: all
	$(MAKE) -k -j$(JOBS) $(addprefix first-pulse-,$(CORNERS))

first-pulse-%:
	signoff sim records/rivel.toml first_pulse --corner $* --samples 0 -D corner=$* \
	  > build/first-pulse-$*.log 2>&1; status=$$?; cat build/first-pulse-$*.log; exit $$status

# the model's parameters at every corner, and the model with the logic over every duty code at each corner's
# own word, outside CI
model-corners: all
	$(MAKE) -k -j$(JOBS) $(addprefix model-corner-,$(CORNERS)); \
	  status=$$?; $(PYTHON) tools/model_record.py build/model $(CORNERS) || status=1; exit $$status

model-corner-%:
	RIVEL_MODEL=record signoff sim signoff/rivel.toml model --corner $* --samples 0 --out build/model/$* \
	  > build/model-$*.log 2>&1; status=$$?; cat build/model-$*.log; exit $$status

clean:
	rm -rf build
